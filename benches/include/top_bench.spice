* Fulrest whole-circuit fixture

* top level and the sequencer's netlist, built by make
.include ../../netlist/fulrest.spice
.include ../../build/seq/fulrest_seq.spice

* nominal code: RANGE 1, TRIM 8
.param range1=0 range0=1 trim3=1 trim2=0 trim1=0 trim0=0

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

* macro with its detector, load and host
Xdut IN OUT TEST IBIAS EN CLK READY TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 fulrest
Xdetector IN 0 detector
CLOAD OUT 0 2p
CREADY READY 0 5f
* the host's mirror on the host's own supply, so its reference current is not counted as the macro's
VHOST_SUPPLY HOST_VDD 0 {vdd}
Xhost IBIAS HOST_VDD 0 host_mirror
