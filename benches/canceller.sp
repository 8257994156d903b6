Fulrest gate-current canceller in its two modes
.include include/fixture.spice
.option klu

* top code: RANGE 3 TRIM 15
.param range1=1 range0=1 trim3=1 trim2=1 trim1=1 trim0=1

* active=1 holds the channel active and out of reset for its operating point, active=0 runs two wake-ups
.param active=1 cycle=50n enable_at=0.2u second_at=7.2u off_for=50n stop_at=13.5u
.param fast_at={enable_at+24*cycle} rst_at={enable_at+26*cycle}
.param wake_at={second_at+off_for} fast2_at={wake_at+24*cycle} rst2_at={wake_at+26*cycle}
.csparam stop_at={stop_at}
.csparam cycle={cycle}
.csparam rst_at={rst_at}
.csparam enable_at={enable_at}
.csparam rst2_at={rst2_at}
.csparam wake_at={wake_at}
.csparam supply={vdd}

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

* sequencer's outputs: a wake from a long power-down, then 50 ns of power-down and a second wake
VPD PD_SOURCE 0 PWL(0 {active*vdd} {enable_at} {active*vdd} {enable_at+1n} {vdd}
+ {second_at} {vdd} {second_at+1n} {active*vdd} {wake_at} {active*vdd} {wake_at+1n} {vdd})
RPD PD_SOURCE PD_N 1k
VFAST FAST_SOURCE 0 PWL(0 {(1-active)*vdd} {fast_at} {(1-active)*vdd} {fast_at+1n} 0
+ {second_at} 0 {second_at+1n} {(1-active)*vdd} {fast2_at} {(1-active)*vdd} {fast2_at+1n} 0)
RFAST FAST_SOURCE FAST 1k
VRST RST_SOURCE 0 PWL(0 {(1-active)*vdd} {rst_at} {(1-active)*vdd} {rst_at+1n} 0
+ {second_at} 0 {second_at+1n} {(1-active)*vdd} {rst2_at} {(1-active)*vdd} {rst2_at+1n} 0)
RRST RST_SOURCE RST 1k

* channel with its detector, load and host
Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
Xdetector IN 0 detector
CLOAD OUT 0 2p
VHOST_SUPPLY HOST_VDD 0 {vdd}
Xhost IBIAS HOST_VDD 0 host_mirror

* A copy of the canceller on the channel's own levels, with its loop broken between the hold
* capacitor and the cancelling gates. The sources take their levels from the channel's operating point.
VCOMMON COPY_COMMON 0 0
VGEN COPY_GEN 0 0
VINPUTS COPY_INPUTS 0 0
VCOPYFAST COPY_FAST 0 0
VCOPYPD COPY_PD 0 0
Xcopy COPY_INPUTS COPY_INPUTS COPY_COMMON COPY_GEN COPY_FAST COPY_PD COPY_DRIVE COPY_CANCEL VDD 0 fulrest_canceller
* Tian probe: series source towards the cancelling gates, current into them
VPROBE COPY_CANCEL COPY_DRIVE DC 0 AC 0
IPROBE 0 COPY_CANCEL DC 0 AC 0
* start the copy's loop near its levels, because its operating point failed gmin and source stepping at tt and ss_cold
.nodeset v(xcopy.replica)=0.25 v(xcopy.replica_source)=0.6 v(COPY_DRIVE)=0.28 v(COPY_CANCEL)=0.28

.save v(OUT) v(PD_N) v(FAST) v(RST) v(xchannel.xota.cancel) v(xchannel.xota.common) v(xchannel.gen)
.save v(xchannel.xota.low_bias) v(xchannel.vref) v(COPY_CANCEL) i(VPROBE)

.control
* final levels of the channel, active and out of reset
op
let final_v = v(OUT)
let cancel_final = v(xchannel.xota.cancel)
let copy_ua = 4*@n.xchannel.xota.xcancel.xmcin1.nsg13_hv_nmos[ids]*1e6
let copy_slope = @n.xchannel.xota.xcancel.xmcin1.nsg13_hv_nmos[gm]/@n.xchannel.xota.xcancel.xmcin1.nsg13_hv_nmos[ids]
let copy_na = copy_ua*1e3
print copy_na
set final = "$&final_v"
set cancel_final = "$&cancel_final"
set copy_ua = "$&copy_ua"
set copy_slope = "$&copy_slope"
let common_level = v(xchannel.xota.common)
let gen_level = v(xchannel.gen)
let input_level = v(xchannel.vref)
alter vcommon dc = $&common_level
alter vgen dc = $&gen_level
alter vinputs dc = $&input_level

* filtered loop, after FAST falls
echo "canceller: filtered loop"
alter IPROBE acmag = 0
alter VPROBE acmag = 1
ac dec 40 0.01 10meg
alter IPROBE acmag = 1
alter VPROBE acmag = 0
ac dec 40 0.01 10meg
let current1 = ac1.vprobe#branch
let voltage1 = ac1.v(copy_cancel)
let current2 = ac2.vprobe#branch
let voltage2 = ac2.v(copy_cancel)
let divisor = 2*(current1*voltage2 - voltage1*current2) + voltage1 + current2
let loop = -1/(1 - 1/divisor)
let magnitude = abs(loop)
let phase = 180*cph(loop)/pi
let crossover = -1
let phase_at = -1e3
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let slow_pm_deg = 180 + phase_at
let slow_crossover_hz = crossover
print slow_crossover_hz
print slow_pm_deg

* wake from a long power-down, then after 50 ns of power-down
alterparam active=0
reset
echo "canceller: two wake-ups"
tran 2n $&stop_at 0 20n
let fast_found = -1
let fast2_found = -1
meas tran fast_found when v(FAST)=0.5 fall=1
meas tran fast2_found when v(FAST)=0.5 fall=2

* error current of the copies when FAST falls, and the error that the drive at RST's fall and at 2 us leaves on Cf (1 pF)
if fast_found > 0
  meas tran cancel_fast find v(xchannel.xota.cancel) at=$&fast_found
  meas tran cancel_rst find v(xchannel.xota.cancel) at=$&rst_at
  let end_at = enable_at + 2u
  meas tran cancel_end find v(xchannel.xota.cancel) at=$&end_at
  let copy_error_pa = $copy_ua*1e6*(exp($copy_slope*(cancel_fast - $cancel_final)) - 1)
  let error_pa = $copy_ua*1e6*(exp($copy_slope*(cancel_rst - $cancel_final)) + exp($copy_slope*(cancel_end - $cancel_final)) - 2)/2
  let error_2us_mv = error_pa*1e-12*(end_at - rst_at)/1p*1e3
  print copy_error_pa
  print error_2us_mv
end
if fast2_found > 0
  meas tran cancel_fast find v(xchannel.xota.cancel) at=$&fast2_found
  meas tran cancel_rst find v(xchannel.xota.cancel) at=$&rst2_at
  let end_at = wake_at + 2u
  meas tran cancel_end find v(xchannel.xota.cancel) at=$&end_at
  let copy_error_pa = $copy_ua*1e6*(exp($copy_slope*(cancel_fast - $cancel_final)) - 1)
  let error_pa = $copy_ua*1e6*(exp($copy_slope*(cancel_rst - $cancel_final)) + exp($copy_slope*(cancel_end - $cancel_final)) - 2)/2
  let error_2us_mv = error_pa*1e-12*(end_at - rst2_at)/1p*1e3
  print copy_error_pa
  print error_2us_mv
end

* OUT against its final value over the 5 us after each fall of FAST
if fast_found > 0
  let window = (time ge fast_found)*(time le fast_found + 5u)
  let out_after_fast_mv = vecmax(abs(v(OUT) - $final)*window)*1e3
  print out_after_fast_mv
  foreach after 1 2 3 4 5
    let at_time = fast_found + $after*1e-6
    meas tran out_at find v(OUT) at=$&at_time
    let out_mv = (out_at - $final)*1e3
    echo "canceller: OUT $after us after the first fall of FAST" $&out_mv mV
  end
end
if fast2_found > 0
  let window = (time ge fast2_found)*(time le fast2_found + 5u)
  let out_after_fast_mv = vecmax(abs(v(OUT) - $final)*window)*1e3
  print out_after_fast_mv
end
.endc
.end
