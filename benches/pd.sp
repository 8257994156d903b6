Fulrest power-down current
.include include/fixture.spice
.include include/top_bench.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu

* enable held low, clock running, host mirror on
VEN EN_SOURCE 0 0
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE 0 host_clock start=10n cycles=1000
RCLK CLK_SOURCE CLK 1k

.tran 1n 3u 0 50n
.save i(VSUPPLY) v(OUT)
.meas tran supply avg i(VSUPPLY) from=1u to=3u
.meas tran ipd_ua param='-supply*1e6'
.meas tran out_pd_v avg v(OUT) from=1u to=3u
.end
