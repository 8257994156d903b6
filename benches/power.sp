Fulrest active power
.include include/fixture.spice
.include include/top_bench.spice
* The kit's MOS model has no Newton limiting, so one diverged iterate at a
* clock edge ends the run; a charge tolerance below the standard-cell node
* charges makes the step control follow every digital node through its edge.
.option chgtol=1e-16

* enable after 0.5 us of power-down, clock from 0.1 us before enable and left running
VEN EN_SOURCE 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN EN_SOURCE EN 1k
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0.4u 1n 1n 24n 50n)
RCLK CLK_SOURCE CLK 1k

.tran 1n 4u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=3u to=4u
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran supply_ua param='-supply*1e6'
.end
