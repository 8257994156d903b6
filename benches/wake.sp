Fulrest wake-up from power-down
.include include/fixture.spice
.include include/top_bench.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu
.param charge=700f second_cycles=42 own_final=0

* enable at 0.5 us after a long power-down, then a 50 ns power-down at the peak of a 0.7 V pulse
* The host runs the clock from 0.1 us before each enable until READY, so the run stays short.
XEN_FIRST EN_SOURCE EN_DOWN host_step at=0.5u
XEN_DOWN EN_DOWN EN_UP host_step at=12.2u swing=-1
XEN_UP EN_UP 0 host_step at=12.25u
REN EN_SOURCE EN 1k
XCLK CLK_SOURCE CLK_SECOND host_clock start=0.4u cycles=42
XCLK_SECOND CLK_SECOND 0 host_clock start=12.15u cycles={second_cycles}
RCLK CLK_SOURCE CLK 1k
ISIGNAL IN 0 PWL(0 0 12u 0 12.001u {charge/21n} 12.021u {charge/21n} 12.022u 0)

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

* own_final=1 takes the final values from the channel's own last 5 us. The reference channel draws a
* mismatch sample of its own, so in a mismatch run it is not the DC solution of the channel under test.
VOWN_FINAL OWN_FINAL 0 {own_final}

.save v(OWN_FINAL) v(EN) v(OUT) v(REF_OUT) v(xdut.fast) v(xdut.vref) v(xref.vref)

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
  tran 2n 62u 0 200n
  meas tran final_v find v(REF_OUT) at=1u
  meas tran vref_final find v(xref.vref) at=1u
  meas tran fast_falls when v(xdut.fast)=0.5 fall=1
  meas tran vref_fast find v(xdut.vref) at=fast_falls
  meas tran baseline_v avg v(OUT) from=57u to=62u
  meas tran own_final_flag find v(OWN_FINAL) at=1u
  meas tran vref_late avg v(xdut.vref) from=57u to=62u
  if own_final_flag > 0.5
    let final_v = baseline_v
    let vref_final = vref_late
  end
  let vref_err_mv = (vref_fast - vref_final)*1e3
  let baseline_err_mv = (baseline_v - final_v)*1e3

  * keep the waveforms for the datasheet's plot
  if $code = 0
    wrdata wake_nominal.txt v(EN) v(OUT) v(REF_OUT)
  else
    wrdata wake_top.txt v(EN) v(OUT) v(REF_OUT)
  end

  echo "wake: code $code (0 nominal, 1 top)"
  print vref_err_mv
  print baseline_err_mv

  * last time outside 5 mV of final after each enable, on an even time grid
  set final = "$&final_v"
  linearize v(OUT)
  let outside = abs(v(OUT) - $final) gt 5m
  let first = vecmax(outside*(time gt 0.5u)*(time lt 12u)*time)
  let second = vecmax(outside*(time gt 12.25u)*time)
  let wake_us = (first - 0.5u)*1e6
  if wake_us < 0
    let wake_us = 0
  end
  echo "wake: from a long power-down"
  print wake_us
  let wake_us = (second - 12.25u)*1e6
  if wake_us < 0
    let wake_us = 0
  end
  echo "wake: after 50 ns of power-down at a 0.7 V peak"
  print wake_us
end
.endc
.end
