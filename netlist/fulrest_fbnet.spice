* Fulrest feedback network
.subckt fulrest_fbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD VSS

* feedback and test capacitors
XCF IN OUT cap_cmim w=25.77u l=25.77u  $ 1.00 pF, top plate on IN
XCINJ IN TEST cap_cmim w=3.6u l=3.6u  $ 20 fF, 0.5 V on TEST gives 10 fC

* reset T-switch and its clamp
XMR1 IN RST MID VSS sg13_lv_nmos w=0.15u l=0.7u  $ 2 in series: 39 k at ff_hot, 53 k at ss_cold
XMR2 MID RST OUT VSS sg13_lv_nmos w=0.15u l=0.7u  $ small channel area: 0.5 to 1.0 fC into IN when RST falls
XMRC MID RST_N VREF VSS sg13_lv_nmos w=0.15u l=0.13u  $ clamp, carries leakage only

* switched sections, IN end first
* Every unit is its own instance, so each draws its own mismatch and carries its own line capacitance.
XR1_1 IN S1_1 VSS rhigh w=0.5u l=82u  $ 266 k unit, 8 fF to substrate
XR1_2 S1_1 S1_2 VSS rhigh w=0.5u l=82u
XR1_3 S1_2 S1_3 VSS rhigh w=0.5u l=82u
XR1_4 S1_3 S1_4 VSS rhigh w=0.5u l=82u
XR1_5 S1_4 S1_5 VSS rhigh w=0.5u l=82u
XR1_6 S1_5 S1_6 VSS rhigh w=0.5u l=82u
XR1_7 S1_6 S1_7 VSS rhigh w=0.5u l=82u
XR1_8 S1_7 G1 VSS rhigh w=0.5u l=82u
XTN1 IN BYP_RANGE1 G1 VSS sg13_hv_nmos w=2.5u l=0.45u  $ 12.4 k at ss_cold with the line at 0.253 V, under 5 % of a unit; thick oxide passes no gate current into the line
XTDA1 IN BYPN_RANGE1 IN VSS sg13_hv_nmos w=1.25u l=0.45u  $ half of the gate on each side takes back the charge that the gate releases
XTDB1 G1 BYPN_RANGE1 G1 VSS sg13_hv_nmos w=1.25u l=0.45u

XR2_1 G1 S2_1 VSS rhigh w=0.5u l=82u
XR2_2 S2_1 S2_2 VSS rhigh w=0.5u l=82u
XR2_3 S2_2 S2_3 VSS rhigh w=0.5u l=82u
XR2_4 S2_3 S2_4 VSS rhigh w=0.5u l=82u
XR2_5 S2_4 S2_5 VSS rhigh w=0.5u l=82u
XR2_6 S2_5 S2_6 VSS rhigh w=0.5u l=82u
XR2_7 S2_6 S2_7 VSS rhigh w=0.5u l=82u
XR2_8 S2_7 G2 VSS rhigh w=0.5u l=82u
XTN2 G1 BYP_RANGE1 G2 VSS sg13_hv_nmos w=2.5u l=0.45u
XTDA2 G1 BYPN_RANGE1 G1 VSS sg13_hv_nmos w=1.25u l=0.45u
XTDB2 G2 BYPN_RANGE1 G2 VSS sg13_hv_nmos w=1.25u l=0.45u

XR3_1 G2 S3_1 VSS rhigh w=0.5u l=82u
XR3_2 S3_1 S3_2 VSS rhigh w=0.5u l=82u
XR3_3 S3_2 S3_3 VSS rhigh w=0.5u l=82u
XR3_4 S3_3 S3_4 VSS rhigh w=0.5u l=82u
XR3_5 S3_4 S3_5 VSS rhigh w=0.5u l=82u
XR3_6 S3_5 S3_6 VSS rhigh w=0.5u l=82u
XR3_7 S3_6 S3_7 VSS rhigh w=0.5u l=82u
XR3_8 S3_7 G3 VSS rhigh w=0.5u l=82u
XTN3 G2 BYP_RANGE1 G3 VSS sg13_hv_nmos w=2.5u l=0.45u
XTDA3 G2 BYPN_RANGE1 G2 VSS sg13_hv_nmos w=1.25u l=0.45u
XTDB3 G3 BYPN_RANGE1 G3 VSS sg13_hv_nmos w=1.25u l=0.45u

XR4_1 G3 S4_1 VSS rhigh w=0.5u l=82u
XR4_2 S4_1 S4_2 VSS rhigh w=0.5u l=82u
XR4_3 S4_2 S4_3 VSS rhigh w=0.5u l=82u
XR4_4 S4_3 S4_4 VSS rhigh w=0.5u l=82u
XR4_5 S4_4 S4_5 VSS rhigh w=0.5u l=82u
XR4_6 S4_5 S4_6 VSS rhigh w=0.5u l=82u
XR4_7 S4_6 S4_7 VSS rhigh w=0.5u l=82u
XR4_8 S4_7 G4 VSS rhigh w=0.5u l=82u
XTN4 G3 BYP_RANGE1 G4 VSS sg13_hv_nmos w=2.5u l=0.45u
XTDA4 G3 BYPN_RANGE1 G3 VSS sg13_hv_nmos w=1.25u l=0.45u
XTDB4 G4 BYPN_RANGE1 G4 VSS sg13_hv_nmos w=1.25u l=0.45u

XR5_1 G4 S5_1 VSS rhigh w=0.5u l=82u
XR5_2 S5_1 S5_2 VSS rhigh w=0.5u l=82u
XR5_3 S5_2 S5_3 VSS rhigh w=0.5u l=82u
XR5_4 S5_3 S5_4 VSS rhigh w=0.5u l=82u
XR5_5 S5_4 S5_5 VSS rhigh w=0.5u l=82u
XR5_6 S5_5 S5_6 VSS rhigh w=0.5u l=82u
XR5_7 S5_6 S5_7 VSS rhigh w=0.5u l=82u
XR5_8 S5_7 G5 VSS rhigh w=0.5u l=82u

* Each thin-oxide PMOS has its well on its OUT-side node. Its junctions then never face the line with the
* supply's reverse bias, which at ff_hot leaked about 11 pA/um into the line, and it has no body effect.
XTN5A G4 BYP_RANGE0 G5 VSS sg13_lv_nmos w=0.15u l=0.13u  $ two minimum-width fingers: 2.5 pA of gate current each into the line at ff_hot, against 180 pA for 2 um
XTN5B G4 BYP_RANGE0 G5 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP5 G4 BYPN_RANGE0 G5 G5 sg13_lv_pmos w=2u l=0.13u  $ 2 um keeps the gate at or under 32 k from 0.25 to 0.8 V at ss_cold

XR6_1 G5 S6_1 VSS rhigh w=0.5u l=82u
XR6_2 S6_1 S6_2 VSS rhigh w=0.5u l=82u
XR6_3 S6_2 S6_3 VSS rhigh w=0.5u l=82u
XR6_4 S6_3 S6_4 VSS rhigh w=0.5u l=82u
XR6_5 S6_4 S6_5 VSS rhigh w=0.5u l=82u
XR6_6 S6_5 S6_6 VSS rhigh w=0.5u l=82u
XR6_7 S6_6 S6_7 VSS rhigh w=0.5u l=82u
XR6_8 S6_7 G6 VSS rhigh w=0.5u l=82u
XTN6A G5 BYP_RANGE0 G6 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN6B G5 BYP_RANGE0 G6 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP6 G5 BYPN_RANGE0 G6 G6 sg13_lv_pmos w=2u l=0.13u

XR7_1 G6 S7_1 VSS rhigh w=0.5u l=82u
XR7_2 S7_1 S7_2 VSS rhigh w=0.5u l=82u
XR7_3 S7_2 S7_3 VSS rhigh w=0.5u l=82u
XR7_4 S7_3 S7_4 VSS rhigh w=0.5u l=82u
XR7_5 S7_4 S7_5 VSS rhigh w=0.5u l=82u
XR7_6 S7_5 S7_6 VSS rhigh w=0.5u l=82u
XR7_7 S7_6 S7_7 VSS rhigh w=0.5u l=82u
XR7_8 S7_7 G7 VSS rhigh w=0.5u l=82u
XTN7A G6 BYP_TRIM3 G7 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN7B G6 BYP_TRIM3 G7 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP7 G6 BYPN_TRIM3 G7 G7 sg13_lv_pmos w=2u l=0.13u

XR8_1 G7 S8_1 VSS rhigh w=0.5u l=82u
XR8_2 S8_1 S8_2 VSS rhigh w=0.5u l=82u
XR8_3 S8_2 S8_3 VSS rhigh w=0.5u l=82u
XR8_4 S8_3 G8 VSS rhigh w=0.5u l=82u
XTN8A G7 BYP_TRIM2 G8 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN8B G7 BYP_TRIM2 G8 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP8 G7 BYPN_TRIM2 G8 G8 sg13_lv_pmos w=2u l=0.13u

XR9_1 G8 S9_1 VSS rhigh w=0.5u l=82u
XR9_2 S9_1 G9 VSS rhigh w=0.5u l=82u
XTN9A G8 BYP_TRIM1 G9 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN9B G8 BYP_TRIM1 G9 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP9 G8 BYPN_TRIM1 G9 G9 sg13_lv_pmos w=2u l=0.13u

XR10_1 G9 G10 VSS rhigh w=0.5u l=82u
XTN10A G9 BYP_TRIM0 G10 VSS sg13_lv_nmos w=0.15u l=0.13u
XTN10B G9 BYP_TRIM0 G10 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP10 G9 BYPN_TRIM0 G10 G10 sg13_lv_pmos w=2u l=0.13u

* fixed units at the OUT end
XRF1 G10 F1 VSS rhigh w=0.5u l=82u
XRF2 F1 F2 VSS rhigh w=0.5u l=82u
XRF3 F2 F3 VSS rhigh w=0.5u l=82u
XRF4 F3 F4 VSS rhigh w=0.5u l=82u
XRF5 F4 F5 VSS rhigh w=0.5u l=82u
XRF6 F5 F6 VSS rhigh w=0.5u l=82u
XRF7 F6 F7 VSS rhigh w=0.5u l=82u
XRF8 F7 F8 VSS rhigh w=0.5u l=82u
XRF9 F8 F9 VSS rhigh w=0.5u l=82u
XRF10 F9 F10 VSS rhigh w=0.5u l=82u
XRF11 F10 F11 VSS rhigh w=0.5u l=82u
XRF12 F11 F12 VSS rhigh w=0.5u l=82u
XRF13 F12 F13 VSS rhigh w=0.5u l=82u
XRF14 F13 F14 VSS rhigh w=0.5u l=82u
XRF15 F14 F15 VSS rhigh w=0.5u l=82u
XRF16 F15 OUT VSS rhigh w=0.5u l=82u

* bypass drivers
* A group's NMOS is on while its bit is low or FAST is high, so the line settles from both ends in reset.
* The thin-oxide PMOS follow the code alone, so that no PMOS gate moves when FAST falls.
XFASTN FAST_N FAST VDD VSS sg13g2_inv_1
XRSTN RST_N RST VDD VSS sg13g2_inv_1
XBYP_TRIM3 BYP_TRIM3 TRIM3 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_TRIM3 BYPN_TRIM3 TRIM3 VDD VSS sg13g2_buf_1
XBYP_TRIM2 BYP_TRIM2 TRIM2 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_TRIM2 BYPN_TRIM2 TRIM2 VDD VSS sg13g2_buf_1
XBYP_TRIM1 BYP_TRIM1 TRIM1 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_TRIM1 BYPN_TRIM1 TRIM1 VDD VSS sg13g2_buf_1
XBYP_TRIM0 BYP_TRIM0 TRIM0 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_TRIM0 BYPN_TRIM0 TRIM0 VDD VSS sg13g2_buf_1
XBYP_RANGE1 BYP_RANGE1 RANGE1 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_RANGE1 BYPN_RANGE1 BYP_RANGE1 VDD VSS sg13g2_inv_1
XBYP_RANGE0 BYP_RANGE0 RANGE0 FAST_N VDD VSS sg13g2_nand2_1
XBYPN_RANGE0 BYPN_RANGE0 RANGE0 VDD VSS sg13g2_buf_1
.ends fulrest_fbnet
