Fulrest charge gain of the whole circuit after wake-up
.include include/fixture.spice
.include include/top_bench.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu
.param charge=100f

* enable after 0.5 us of power-down, 20 MHz clock from 0.1 us before enable
* until a few cycles after READY
XEN EN_SOURCE 0 host_step at=0.5u
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE 0 host_clock start=0.4u cycles=42
RCLK CLK_SOURCE CLK 1k

* detector charge, a 20 ns current pulse leaving IN at 5 us
ISIGNAL IN 0 PWL(0 0 5u 0 5.001u {charge/21n} 5.021u {charge/21n} 5.022u 0)

.tran 1n 20u 0 50n
.save v(OUT) v(READY) v(EN) v(IN)

.meas tran ready_at when v(READY)={vdd/2} rise=1
.meas tran baseline avg v(OUT) from=4.5u to=5u
.meas tran peak max v(OUT) from=5u to=6.5u
.meas tran early find v(OUT) at=7u
.meas tran late find v(OUT) at=17u
.meas tran ready_us param='(ready_at - 0.5u)*1e6'
.meas tran gain_mv_fc param='(peak - baseline)/charge*1e-12'
.meas tran tau_us param='10/ln((early - baseline)/(late - baseline))'
.end
