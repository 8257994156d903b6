Fulrest charge onto IN from a step on the driver supply
.param range1=0 range0=1 trim3=1 trim2=0 trim1=0 trim0=0

* 1 mV step with IN, OUT and VREF held at the baseline
* The charge that leaves IN's pin here lands on Cf in the circuit.
VSUPPLY VDD 0 PWL(0 {vdd} 2u {vdd} 2.001u {vdd+1m})
VIN IN 0 0.25
VOUT OUT 0 0.25
VREFERENCE VREF 0 0.25
VTEST TEST 0 0

* out of reset, the code from the host's own supply
VRST RST 0 0
VFAST FAST 0 0
VRANGE1 RANGE1 0 {range1*vdd}
VRANGE0 RANGE0 0 {range0*vdd}
VTRIM3 TRIM3 0 {trim3*vdd}
VTRIM2 TRIM2 0 {trim2*vdd}
VTRIM1 TRIM1 0 {trim1*vdd}
VTRIM0 TRIM0 0 {trim0*vdd}
Xfbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD 0 fulrest_fbnet

.control
* nominal code first, then the top code
foreach code 0 1
  if $code = 1
    alterparam range1=1
    alterparam trim2=1
    alterparam trim1=1
    alterparam trim0=1
    reset
  end

  * Integrate for 20 us after the step, because charge put on the line's inner nodes leaves through the line.
  tran 2n 22u 0 20n
  meas tran idle avg i(VIN) from=1u to=2u
  meas tran moved integ i(VIN) from=2u to=22u
  let charge_fc_per_mv = (moved - idle*20u)/1e-15
  let electrons_per_mv = charge_fc_per_mv*1e-15/1.602e-19
  echo "supply_step: code $code (0 nominal, 1 top)"
  print charge_fc_per_mv
  print electrons_per_mv
end
.endc
.end
