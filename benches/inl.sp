Fulrest integral nonlinearity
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

* charge as a 21 ns current pulse with 1 ns edges, leaving IN
ISIGNAL IN 0 PWL(0 0 0.5u 0 0.501u {charge/21n} 0.521u {charge/21n} 0.522u 0)

.save v(OUT)
.control
* eight charges up to 770 fC, a 0.7 V step with the 1.1 pF of Cf at the slow corner
let charges = vector(8)
let heights = vector(8)
let index = 0
foreach charge 96.25f 192.5f 288.75f 385f 481.25f 577.5f 673.75f 770f
  alterparam charge=$charge
  reset
  tran 0.5n 2u 0 2n
  meas tran base avg v(OUT) from=0.4u to=0.5u
  meas tran peak max v(OUT) from=0.5u to=2u
  let heights[index] = peak - base
  let charges[index] = (index + 1)*96.25e-15
  let index = index + 1
end

* deviation from the least-squares line, over the fitted full-scale step
let mean_charge = mean(charges)
let mean_height = mean(heights)
let slope = mean((charges - mean_charge)*(heights - mean_height))/mean((charges - mean_charge)^2)
let deviation = heights - mean_height - slope*(charges - mean_charge)
let inl_pct = vecmax(abs(deviation))/(slope*770e-15)*100
let step_v = heights[7]
print step_v
print inl_pct
.endc
.end
