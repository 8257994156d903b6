* Fulrest top level
.subckt fulrest IN OUT TEST IBIAS EN CLK READY TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD VSS
Xota VREF IN OUT BIASP BIASN PD_N FAST GEN VDD VSS fulrest_ota
Xbias IBIAS PD_N FAST VREF GEN OUT BIASP BIASN VDD VSS fulrest_bias
Xfbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD VSS fulrest_fbnet
Xseq CLK EN PD_N RST FAST READY VDD VSS fulrest_seq

* Estimate wire loads between the blocks
* FAST runs from the sequencer to all three analog blocks, PD_N to two and RST to one.
XCWFAST FAST VSS cparasitic c=20f
XCWPD_N PD_N VSS cparasitic c=15f
XCWRST RST VSS cparasitic c=10f
.ends fulrest
