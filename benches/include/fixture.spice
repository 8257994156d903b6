* Fulrest bench fixture

* host bias mirror, left on in power-down
.subckt host_mirror IBIAS VDD VSS
IREF VDD GATE 5u
XMD GATE GATE VSS VSS sg13_lv_nmos w=2u l=2u
XMM DRAIN GATE VSS VSS sg13_lv_nmos w=2u l=2u
RPIN DRAIN IBIAS 1k
.ends host_mirror

* detector: capacitance and leakage, signal charge leaves IN
.subckt detector IN VSS cdet=4p
CDET IN VSS {cdet}
ILEAK IN VSS 100p
.ends detector

* analog blocks without the sequencer, wired as in the top level with its wire loads
.subckt channel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD VSS
Xota VREF IN OUT BIASP BIASN PD_N FAST GEN VDD VSS fulrest_ota
Xbias IBIAS PD_N FAST VREF_FILTER GEN OUT BIASP BIASN VDD VSS fulrest_bias
* senses the current that the amplifier and the feedback network put into VREF's filter
VFILTER VREF VREF_FILTER 0
Xfbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD VSS fulrest_fbnet
XCWFAST FAST VSS cparasitic c=20f
XCWPD_N PD_N VSS cparasitic c=15f
XCWRST RST VSS cparasitic c=10f
.ends channel

* Host edges of 1 ns are built from four quarter steps of 0.25 ns, so that
* ngspice keeps a time point every 0.25 ns along each. The kit's MOS model has
* no Newton limiting, and a single time step across a whole clock edge sends a
* flop's Newton iterates off to infinity, which ends the run.

* host clock: 20 MHz, a burst of a given number of cycles
.subckt host_clock PLUS MINUS start=0.4u cycles=42
VQ1 PLUS Q1 PULSE(0 {vdd/4} {start} 0.25n 0.25n 24.75n 50n {cycles})
VQ2 Q1 Q2 PULSE(0 {vdd/4} {start+0.25n} 0.25n 0.25n 24.75n 50n {cycles})
VQ3 Q2 Q3 PULSE(0 {vdd/4} {start+0.5n} 0.25n 0.25n 24.75n 50n {cycles})
VQ4 Q3 MINUS PULSE(0 {vdd/4} {start+0.75n} 0.25n 0.25n 24.75n 50n {cycles})
.ends host_clock

* one host edge at a given time, rising (swing=1) or falling (swing=-1)
.subckt host_step PLUS MINUS at=0.5u swing=1
VQ1 PLUS Q1 PWL(0 0 {at} 0 {at+0.25n} {swing*vdd/4})
VQ2 Q1 Q2 PWL(0 0 {at+0.25n} 0 {at+0.5n} {swing*vdd/4})
VQ3 Q2 Q3 PWL(0 0 {at+0.5n} 0 {at+0.75n} {swing*vdd/4})
VQ4 Q3 MINUS PWL(0 0 {at+0.75n} 0 {at+1n} {swing*vdd/4})
.ends host_step
