Fulrest rise time
.include include/fixture.spice
* KLU solves the extracted coupling capacitors about three times faster than the default solver
.option klu
.param charge=100f

* supply and static controls through their source resistances, nominal code
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
RPD HIGH PD_N 1k
RRST LOW RST 1k
RFAST LOW FAST 1k
RTEST LOW TEST 1k
RRANGE1 LOW RANGE1 1k
RRANGE0 HIGH RANGE0 1k
RTRIM3 HIGH TRIM3 1k
RTRIM2 LOW TRIM2 1k
RTRIM1 LOW TRIM1 1k
RTRIM0 LOW TRIM0 1k

Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
Xdetector IN 0 detector cdet=4p
CLOAD OUT 0 2p
Xhost IBIAS VDD 0 host_mirror

* small and full-scale charges, 20 ns current pulses leaving IN
ISIGNAL IN 0 PWL(0 0 1u 0 1.001u {charge/21n} 1.021u {charge/21n} 1.022u 0)

.save v(OUT)
.control
foreach charge 50f 700f
  alterparam charge=$charge
  reset
  tran 0.5n 2u 0 2n
  meas tran base avg v(OUT) from=0.8u to=1u
  meas tran peak max v(OUT) from=1u to=2u
  let low = base + 0.1*(peak - base)
  let high = base + 0.9*(peak - base)
  meas tran t10 when v(OUT)=$&low rise=1 td=1u
  meas tran t90 when v(OUT)=$&high rise=1 td=1u
  let rise_ns = (t90 - t10)*1e9
  echo "rise: $charge"
  print rise_ns
end
.endc
.end
