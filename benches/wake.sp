Fulrest wake-up from power-down
.include include/fixture.spice
.include include/top_bench.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu
.param charge=700f second_cycles=42
.param first_at=0.5u pulse_at=12u down_at=12.2u second_at=12.25u stop_at=62u settle_window=10u
.csparam pulse_at={pulse_at}
.csparam stop_at={stop_at}
.csparam settle_window={settle_window}

* enable at 0.5 us after a long power-down, then a 50 ns power-down at the peak of a 0.7 V pulse
* The host runs the clock from 0.1 us before each enable until READY, so the run stays short.
XEN_FIRST EN_SOURCE EN_DOWN host_step at={first_at}
XEN_DOWN EN_DOWN EN_UP host_step at={down_at} swing=-1
XEN_UP EN_UP 0 host_step at={second_at}
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE CLK_SECOND host_clock start={first_at-0.1u} cycles=42
XCLK_SECOND CLK_SECOND 0 host_clock start={second_at-0.1u} cycles={second_cycles}
RCLK CLK_SOURCE CLK 1k
ISIGNAL IN 0 PWL(0 0 {pulse_at} 0 {pulse_at+1n} {charge/21n} {pulse_at+21n} {charge/21n} {pulse_at+22n} 0)

* reference channel, active and out of reset, on its own supply
* Its state never changes, so its nodes hold the final baseline and VREF of the same circuit.
VREF_SUPPLY REF_SUPPLY 0 {vdd}
RREF_SUPPLY REF_SUPPLY REF_VDD 1
VREF_HIGH REF_HIGH 0 {vdd}
RREF_PD REF_HIGH REF_PD_N 1k
VREF_LOW REF_LOW 0 0
RREF_RST REF_LOW REF_RST 1k
RREF_FAST REF_LOW REF_FAST 1k
RREF_TEST REF_LOW REF_TEST 1k
Xref REF_IN REF_OUT REF_TEST REF_IBIAS REF_PD_N REF_RST REF_FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 REF_VDD 0 channel
Xref_detector REF_IN 0 detector
CREF_LOAD REF_OUT 0 2p
Xref_host REF_IBIAS REF_VDD 0 host_mirror

* start the reference channel's operating point near its baseline
* At ss_cold and the top code gmin and source stepping failed, and the transient operating point
* powered the channel up with FAST low and left its VREF and OUT near VSS.
.nodeset v(xref.gen)=0.25 v(xref.vref)=0.25 v(REF_OUT)=0.25 v(REF_IN)=0.25

.save v(EN) v(OUT) v(REF_OUT) v(xdut.fast) v(READY) v(xdut.vref) v(xref.vref)

.control
* nominal code, then the top code, whose line is the slowest to charge
* code 0 is the nominal code, code 1 the top code
foreach code 0 1
  if $code = 1
    * alterparam takes one parameter a call; range0 and trim3 are already high
    alterparam range1=1
    alterparam trim2=1
    alterparam trim1=1
    alterparam trim0=1
    reset
  end
  tran 2n $&stop_at 0 200n
  echo "wake: code $code (0 nominal, 1 top)"

  * take the final values from the reference channel
  meas tran final_v find v(REF_OUT) at=1u
  meas tran vref_final find v(xref.vref) at=1u
  let late_from = stop_at - 5u
  meas tran baseline_v avg v(OUT) from=$&late_from to=$&stop_at
  let baseline_err_mv = (baseline_v - final_v)*1e3
  print baseline_err_mv

  * A failed measure keeps the value of the previous code, so each one starts from a value that
  * marks it as missing. signoff voids a run whose failed measure other figures rest on.
  foreach enable 1 2
    let enable_at = -1
    let fast_at = -1
    let ready_at = -1
    let window_out = -1
    meas tran enable_at when v(EN)=0.5 rise=$enable
    meas tran fast_at when v(xdut.fast)=0.5 fall=$enable
    meas tran ready_at when v(READY)=0.5 rise=$enable

    * compare VREF when FAST falls
    if fast_at > 0
      meas tran vref_fast find v(xdut.vref) at=$&fast_at
      let vref_err_mv = (vref_fast - vref_final)*1e3
      echo "wake: enable $enable, VREF when FAST falls"
      print vref_err_mv
    else
      echo "wake: enable $enable, FAST never falls"
    end

    * compare OUT when READY rises, a record
    if ready_at > 0
      meas tran out_ready find v(OUT) at=$&ready_at
      let out_ready_mv = (out_ready - final_v)*1e3
      echo "wake: enable $enable, OUT when READY rises"
      print out_ready_mv
    else
      echo "wake: enable $enable, READY never rises"
    end

    * The window runs up to the pulse after the first enable and up to the end after the second.
    * A window shorter than settle_window is measured past the end of the transient, so the
    * measure fails and signoff voids the run, because the figure below rests on it.
    if $enable = 1
      let window_to = pulse_at
    else
      let window_to = stop_at
    end
    let shown_to = enable_at + settle_window
    if shown_to > window_to
      let shown_to = stop_at + settle_window
    end
    meas tran window_out find v(OUT) at=$&shown_to
    let out_window_mv = (window_out - final_v)*1e3
    echo "wake: enable $enable, OUT settle_window after the enable"
    print out_window_mv
    set window_from_$enable = "$&enable_at"
    set window_to_$enable = "$&window_to"
  end

  * keep the waveforms for the datasheet's plot
  if $code = 0
    wrdata wake_nominal.txt v(EN) v(OUT) v(REF_OUT)
  else
    wrdata wake_top.txt v(EN) v(OUT) v(REF_OUT)
  end

  * Take the last time outside 5 mV of final in each window, on an even time grid. The figure reads 0
  * only when OUT stays within 5 mV throughout a window that the transient shows.
  set final = "$&final_v"
  linearize v(OUT)
  let outside = abs(v(OUT) - $final) gt 5m
  foreach enable 1 2
    if $enable = 1
      let window_from = $window_from_1
      let window_to = $window_to_1
      echo "wake: from a long power-down"
    else
      let window_from = $window_from_2
      let window_to = $window_to_2
      echo "wake: after 50 ns of power-down at a 0.7 V peak"
    end
    let last_outside = vecmax(outside*(time ge window_from)*(time le window_to)*time)
    let wake_us = (last_outside - window_from)*1e6
    if wake_us < 0
      let wake_us = 0
    end
    print wake_us
  end
end
.endc
.end
