Fulrest power-down current
.include include/fixture.spice
.include include/top_bench.spice
* The kit's MOS model has no Newton limiting, so one diverged iterate at a
* clock edge ends the run; a charge tolerance below the standard-cell node
* charges makes the step control follow every digital node through its edge.
.option chgtol=1e-16

* enable held low, clock running, host mirror on
VEN EN_SOURCE 0 0
REN EN_SOURCE EN 1k
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 10n 1n 1n 24n 50n)
RCLK CLK_SOURCE CLK 1k

.tran 1n 3u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=1u to=3u
.meas tran ipd_ua param='-supply*1e6'
.meas tran out_pd_v avg v(OUT) from=1u to=3u
.end
