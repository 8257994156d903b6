Fulrest active power
.include include/fixture.spice
.include include/top_bench.spice

* enable after 0.5 us of power-down, clock left running
VEN EN_SOURCE 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN EN_SOURCE EN 1k
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 10n 1n 1n 24n 50n)
RCLK CLK_SOURCE CLK 1k

.tran 1n 4u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=3u to=4u
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran supply_ua param='-supply*1e6'
.end
