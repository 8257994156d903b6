Fulrest net current into IN
.include include/fixture.spice

* top code, active and out of reset
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
RPD HIGH PD_N 1k
RRST LOW RST 1k
RFAST LOW FAST 1k
RTEST LOW TEST 1k
RRANGE1 HIGH RANGE1 1k
RRANGE0 HIGH RANGE0 1k
RTRIM3 HIGH TRIM3 1k
RTRIM2 HIGH TRIM2 1k
RTRIM1 HIGH TRIM1 1k
RTRIM0 HIGH TRIM0 1k

* The detector is its capacitance alone, so that only the macro's own current flows.
Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
CDETECTOR IN 0 4p
CLOAD OUT 0 2p
Xhost IBIAS VDD 0 host_mirror
ISENSE IN 0 0

.control
* Take the current from the offset across the feedback resistance, which 1 nA drawn out of IN measures.
dc ISENSE 0 1n 1n
let rf_mohm = (v(OUT)[1] - v(OUT)[0])/1n/1e6
let iin_na = (v(IN)[0] - v(OUT)[0])/(rf_mohm*1e6)*1e9
print rf_mohm
print iin_na
.endc
.end
