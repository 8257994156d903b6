Fulrest active power
.include include/fixture.spice
.include include/top_bench.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu

* enable after 0.5 us of power-down, clock from 0.1 us before enable and left running
XEN EN_SOURCE 0 host_step at=0.5u
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE 0 host_clock start=0.4u cycles=1000
RCLK CLK_SOURCE CLK 1k

.tran 1n 3u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=2.5u to=3u
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran supply_ua param='-supply*1e6'
.end
