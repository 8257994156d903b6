Fulrest short wake-up of the analog blocks at the top code
.include include/fixture.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu

* top code: RANGE 3 TRIM 15
.param range1=1 range0=1 trim3=1 trim2=1 trim1=1 trim0=1

* active=1 holds the channel active and out of reset for its operating point, active=0 runs the wake-up
.param active=1 cycle=50n enable_at=0.2u stop_at=5.2u settle_window=4u
.param fast_at={enable_at+24*cycle} rst_at={enable_at+26*cycle}
.csparam stop_at={stop_at}
.csparam settle_window={settle_window}
.csparam cycle={cycle}

* supply and static controls through their source resistances
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
CSUPPLY VDD 0 1n
VTEST TEST_SOURCE 0 0
RTEST TEST_SOURCE TEST 1k
VRANGE1 RANGE1_SOURCE 0 {range1*vdd}
RRANGE1 RANGE1_SOURCE RANGE1 1k
VRANGE0 RANGE0_SOURCE 0 {range0*vdd}
RRANGE0 RANGE0_SOURCE RANGE0 1k
VTRIM3 TRIM3_SOURCE 0 {trim3*vdd}
RTRIM3 TRIM3_SOURCE TRIM3 1k
VTRIM2 TRIM2_SOURCE 0 {trim2*vdd}
RTRIM2 TRIM2_SOURCE TRIM2 1k
VTRIM1 TRIM1_SOURCE 0 {trim1*vdd}
RTRIM1 TRIM1_SOURCE TRIM1 1k
VTRIM0 TRIM0_SOURCE 0 {trim0*vdd}
RTRIM0 TRIM0_SOURCE TRIM0 1k

* sequencer's outputs on its timing, 1 ns edges in quarter steps
* PD_N rises with EN, FAST falls 24 cycles later and RST 26 cycles later. The sequencer takes one
* cycle less when EN rises on a clock edge, so these times start the loop at the latest.
VPD PD_SOURCE 0 PWL(0 {active*vdd} {enable_at} {active*vdd}
+ {enable_at+0.25n} {(active+(1-active)/4)*vdd} {enable_at+0.5n} {(active+(1-active)/2)*vdd}
+ {enable_at+0.75n} {(active+3*(1-active)/4)*vdd} {enable_at+1n} {vdd})
RPD PD_SOURCE PD_N 1k
VFAST FAST_SOURCE 0 PWL(0 {(1-active)*vdd} {fast_at} {(1-active)*vdd}
+ {fast_at+0.25n} {3*(1-active)/4*vdd} {fast_at+0.5n} {(1-active)/2*vdd}
+ {fast_at+0.75n} {(1-active)/4*vdd} {fast_at+1n} 0)
RFAST FAST_SOURCE FAST 1k
VRST RST_SOURCE 0 PWL(0 {(1-active)*vdd} {rst_at} {(1-active)*vdd}
+ {rst_at+0.25n} {3*(1-active)/4*vdd} {rst_at+0.5n} {(1-active)/2*vdd}
+ {rst_at+0.75n} {(1-active)/4*vdd} {rst_at+1n} 0)
RRST RST_SOURCE RST 1k

* channel with its detector, load and host
Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
Xdetector IN 0 detector
CLOAD OUT 0 2p
VHOST_SUPPLY HOST_VDD 0 {vdd}
Xhost IBIAS HOST_VDD 0 host_mirror

.save v(OUT) v(PD_N) v(FAST) v(RST) v(xchannel.vref)

.control
* take the final values of this die from its own operating point, active and out of reset
op
let final_v = v(OUT)
let vref_final = v(xchannel.vref)
print final_v vref_final
set final = "$&final_v"
set vref_final = "$&vref_final"

* wake the same die from a long power-down
alterparam active=0
reset
tran 1n $&stop_at 0 50n
echo "wake_short: top code, from a long power-down"

* find the edges
let enable_found = -1
let fast_found = -1
let out_at_ready = -1
let window_out = -1
meas tran enable_found when v(PD_N)=0.5 rise=1
meas tran fast_found when v(FAST)=0.5 fall=1

* compare VREF when FAST falls
if fast_found > 0
  meas tran vref_fast find v(xchannel.vref) at=$&fast_found
  let vref_err_mv = (vref_fast - $vref_final)*1e3
  print vref_err_mv
end

* compare OUT when READY would rise, 36 cycles after the enable
if enable_found > 0
  let ready_at = enable_found + 36*cycle
  meas tran out_at_ready find v(OUT) at=$&ready_at
  let out_ready_mv = (out_at_ready - $final)*1e3
  print out_ready_mv
end

* OUT must be shown for settle_window after the enable. When that runs past the transient, this
* measure fails, and signoff voids the run because the figure below rests on it.
let shown_to = enable_found + settle_window
meas tran window_out find v(OUT) at=$&shown_to
let out_window_mv = (window_out - $final)*1e3
print out_window_mv
set window_from = "$&enable_found"
let end_err_mv = (v(OUT)[length(v(OUT)) - 1] - $final)*1e3
print end_err_mv

* find the last time outside 5 mV of the die's own final value, on an even time grid
linearize v(OUT)
let outside = abs(v(OUT) - $final) gt 5m
let last_outside = vecmax(outside*(time ge $window_from)*time)
let wake_us = (last_outside - $window_from)*1e6
if wake_us < 0
  let wake_us = 0
end
print wake_us
.endc
.end
