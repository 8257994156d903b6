Fulrest net current into IN
.include include/fixture.spice

* bottom code (RANGE 0 TRIM 0) first, then the nominal and top codes
.param range1=0 range0=0 trim3=0 trim2=0 trim1=0 trim0=0

* active and out of reset
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
RPD HIGH PD_N 1k
RRST LOW RST 1k
RFAST LOW FAST 1k
RTEST LOW TEST 1k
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

* The detector is its capacitance alone, so that only the macro's own current flows.
Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
CDETECTOR IN 0 4p
CLOAD OUT 0 2p
Xhost IBIAS VDD 0 host_mirror
ISENSE IN 0 0

.control
* code 0 is the bottom code, 1 the nominal code, 2 the top code
foreach code 0 1 2
  if $code = 1
    alterparam range0=1
    alterparam trim3=1
    reset
  end
  if $code = 2
    alterparam range1=1
    alterparam trim2=1
    alterparam trim1=1
    alterparam trim0=1
    reset
  end

  * Take the current from the offset across the feedback resistance, which 1 nA drawn out of IN measures.
  dc ISENSE 0 1n 1n
  let rf_mohm = (v(OUT)[1] - v(OUT)[0])/1n/1e6
  let iin_na = (v(IN)[0] - v(OUT)[0])/(rf_mohm*1e6)*1e9
  let ivref_na = i(v.xchannel.vfilter)[0]*1e9
  echo "leak: code $code (0 bottom, 1 nominal, 2 top)"
  print rf_mohm
  print iin_na
  print ivref_na
end
.endc
.end
