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

* analog blocks without the sequencer, wired as in the top level
.subckt channel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD VSS
Xota VREF IN OUT BIASP BIASN PD_N VDD VSS fulrest_ota
Xbias IBIAS PD_N FAST VREF OUT BIASP BIASN VDD VSS fulrest_bias
Xfbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD VSS fulrest_fbnet
.ends channel
