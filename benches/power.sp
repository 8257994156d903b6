Fulrest active power
.include include/fixture.spice
.include include/top_bench.spice
* enable after 0.5 us of power-down, clock from 0.1 us before enable and left running
* EN edges of 1 ns in quarter steps, like the clock's
VEN EN_SOURCE 0 PWL(0 0 0.5u 0 {0.5u+0.25n} {vdd/4} {0.5u+0.5n} {vdd/2} {0.5u+0.75n} {3*vdd/4} {0.5u+1n} {vdd})
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE 0 host_clock start=0.4u cycles=1000
RCLK CLK_SOURCE CLK 1k

.tran 1n 3u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=2.5u to=3u
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran supply_ua param='-supply*1e6'
.end
