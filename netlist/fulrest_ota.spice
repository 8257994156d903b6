* Fulrest amplifier

.subckt fulrest_ota INP INM OUT BIASP BIASN PD_N FAST GEN VDD VSS

* Buffer power-down
* minimum inverter, 0.18u long to cut leakage at ff 85 C
XMINVP pd PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* minimum inverter
XMINVN pd PD_N VSS VSS sg13_lv_nmos w=0.3u l=0.18u

* Kick the filtered gate lines at wake
* The filter capacitors are emptied in power-down and the 40 uA bias currents would take about 1.3 us to slew their 84 pF, so resistors pull the lines toward their levels for the first 0.3 us, and the bypassed diodes finish the settling.
* 440 kOhm into 1 pF, about 0.3 us to the NOR's threshold at tt (0.17 us at ff_hot, 0.41 us at ss_cold)
XRKICK PD_N kick_rc VSS rhigh w=0.5u l=135u
XCKICK kick_rc VSS cap_cmim w=25.8u l=25.8u
* empties the timer at once in power-down
XMKICKDN kick_rc pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
* NOR of the timer and power-down, so the kick never fights the power-down clamps; long so the slow edge draws little crowbar current
XMKICKP kick_mid kick_rc VDD VDD sg13_lv_pmos w=1u l=1u
* series PMOS of the NOR
XMKICKP2 kick pd kick_mid VDD sg13_lv_pmos w=1u l=0.13u
* pulls the kick low while the timer is high
XMKICKN kick kick_rc VSS VSS sg13_lv_nmos w=0.3u l=1u
* pulls the kick low in power-down
XMKICKN2 kick pd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* minimum inverter for the PMOS kick switch, so both switches open at once
XMKICKBP kick_n kick VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* minimum inverter
XMKICKBN kick_n kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 3.75 kOhm pulls the tail line down from VDD, about 300 uA at first
XRKTAIL tail_gate kick_tail VSS rppd w=1u l=15u
* kick switch, thick oxide because a thin-oxide switch leaks several nA into the filtered line at ff_hot
XMKTAIL kick_tail kick VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* 5.3 kOhm pulls the sink line up from VSS, about 230 uA at first
XRKSINK kick_sink sink_gate VSS rppd w=1u l=20u
* kick switch, thick oxide like the tail's
XMKSINK kick_sink kick_n VDD VDD sg13_hv_pmos w=40u l=0.45u ng=4

* Bias diodes
* The 40 uA of each line is split 3:1. Three units sit on the filtered line and only the fourth is a plain diode,
* so the gate current through the filter resistor moves the line by about a quarter of its drop and moves BIASP or BIASN by the rest.
* In the band the resistor's noise on the line still falls as 1/(C*sqrt(R)), while its corner rises four times.
* three units of the tail on the filtered line, which moves 0.95 mV (ff_hot) and 0.81 mV (ff_cold)
XMBP1 BIASP tail_gate VDD VDD sg13_lv_pmos w=19.2u l=2u ng=3
* one unit as the diode, BIASP falls 2.6 mV at ff_hot
XMBP2 BIASP BIASP VDD VDD sg13_lv_pmos w=6.4u l=2u
* three units of the folding sinks on the filtered line, which moves 0.93 mV (ff_hot) and 0.67 mV (ff_cold)
XMBN1 BIASN sink_gate VSS VSS sg13_lv_nmos w=15u l=4u ng=3
* one unit as the diode, BIASN rises 2.5 mV at ff_hot
XMBN2 BIASN BIASN VSS VSS sg13_lv_nmos w=5u l=4u

* Add line diodes while FAST is high
* Six more units of each diode take the bias block's extra 60 uA at the same density, so the bypassed lines settle with about 0.11 us instead of 0.28 us and are within about 1 mV when FAST falls.
* A residue on the tail line moves the common node after RST falls, and the pair's 5 pF of gate capacitance then puts that charge on Cf.
XMBPF bpf_drain BIASP VDD VDD sg13_lv_pmos w=38.4u l=2u ng=6
XMBPFSW BIASP FAST bpf_drain VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMBNF bnf_drain BIASN VSS VSS sg13_lv_nmos w=30u l=4u ng=6
* Six units of the tail source the extra 60 uA into BIASN. They hang on the 84 pF tail line rather than on the bias block's input line, whose gates set VREF's error when FAST falls.
XMBNS bns_drain BIASP VDD VDD sg13_lv_pmos w=38.4u l=2u ng=6
XMBNSEN bns_switch PD_N bns_drain VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMBNSSW BIASN FAST bns_switch VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMBNFSW BIASN FAST bnf_drain VSS sg13_lv_nmos w=20u l=0.13u ng=2

* Filter the tail and sink gate lines
* The sequencer's FAST bypasses them in power-down and for 24 clock cycles after wake, so the window is the same at every corner.
* The kick's residue still leaves the lines up to 8.5 mV off their final levels when FAST falls (tail +5.7 mV at ss_hot, -8.5 mV at ff_hot after 50 ns of power-down).
* That moves OUT by about 0.3 mV at the top code, and it fades with the filters' 40 us.
* 2 MOhm, as large as the 1 mV limit on the line allows: 3.5 mV of drop at ff_hot, corner near 3.7 kHz at tt with a quarter of it
XRFTAIL BIASP tail_gate VSS rhigh w=0.5u l=613u
* bypass while settling, NMOS because the line sits 0.7 V below VDD; short and wide, so the diodes alone set the 0.26 us settling (ss_cold, ff_cold)
XMBYTAIL BIASP FAST tail_gate VSS sg13_lv_nmos w=20u l=0.13u ng=2
* 84 pF to VDD, with the tail's own 3.4 pF; the bypassed diodes settle it with about 0.27 us (0.32 mS at ff_hot)
XCTAIL1 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL2 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL3 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL4 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL5 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL6 tail_gate VDD cap_cmim w=89.4u l=89.4u
XCTAIL7 tail_gate VDD cap_cmim w=89.4u l=89.4u

* 2 MOhm like the tail's: 3.4 mV of drop at ff_hot, corner near 3.6 kHz at tt
XRFSINK BIASN sink_gate VSS rhigh w=0.5u l=602u
* bypass while settling, short and wide like the tail's
XMBYSINK BIASN FAST sink_gate VSS sg13_lv_nmos w=20u l=0.13u ng=2
* 84 pF, with the sinks' own 6.4 pF
XCSINK1 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK2 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK3 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK4 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK5 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK6 sink_gate VSS cap_cmim w=89.4u l=89.4u
XCSINK7 sink_gate VSS cap_cmim w=89.4u l=89.4u

* Input pair and tail
* 25 units of the BIASP diode, 229 uA (ss_cold) to 280 uA (ff_hot), 2u long for low gm and 1/f; 194 mV of margin at ss_cold
XMTAIL common tail_gate VDD VDD sg13_lv_pmos w=160u l=2u ng=16
* 1000u wide and 0.5u long: weak inversion for gm, 500 um2 for 1/f
XM1 fold_left INM common common sg13_lv_pmos w=1000u l=0.5u ng=100
* matches the inverting side
XM2 fold_right INP common common sg13_lv_pmos w=1000u l=0.5u ng=100

* Folding sinks
* 15 units of the BIASN diode for 150 uA, 4u long so their gm and 1/f stay well below the pair; the line sets vdsat (195 mV at ss_cold, 258 mV at ff_hot), so the folding nodes set the margin: 16 mV at ss_hot, 21 mV at ff_hot, -4 mV at ff_hot 1.08 V
XM5 fold_left sink_gate VSS VSS sg13_lv_nmos w=75u l=4u ng=15
* matches the left sink
XM6 fold_right sink_gate VSS VSS sg13_lv_nmos w=75u l=4u ng=15

* NMOS cascodes
* 24 uA in weak inversion (gm/Id 20 to 27), vdsat 106 mV at ss_cold and 138 mV at ff_hot, near its floor; 80 um2 keeps their flicker noise at a third of the mirror's
XM7 mirror cascode_n fold_left VSS sg13_lv_nmos w=80u l=1u ng=8
* matches the left cascode; 64 mV of margin at ss_hot, 3 mV at ff_hot and 6 mV at ff_hot 1.08 V
XM8 gate_n cascode_n fold_right VSS sg13_lv_nmos w=80u l=1u ng=8

* PMOS mirror with cascodes
* 3 kOhm, 73 to 98 mV of drop; longer mirror devices make up the noise that a larger drop would cut
XRT1 VDD top_left VSS rppd w=1u l=12.75u
* matches the left resistor
XRT2 VDD top_right VSS rppd w=1u l=12.75u
* gm/Id 14 to 19, vdsat 123 mV at ss_cold and 151 mV at ff_hot; 125 um2 holds the flicker noise that the smaller drop lets through
XM9 casp_left mirror top_left VDD sg13_lv_pmos w=100u l=1.25u ng=10
* matches the diode side; 8 mV of margin at ss_hot, 0 mV at ff_hot 1.08 V
XM10 casp_right mirror top_right VDD sg13_lv_pmos w=100u l=1.25u ng=10
* weak inversion (gm/Id 21 to 28), vdsat 103 mV at ss_cold and 133 mV at ff_hot
XM11 mirror cascode_p casp_left VDD sg13_lv_pmos w=200u l=0.5u ng=20
* matches the left cascode; 5 mV of margin at ff_hot, 2 mV at ff_hot 1.08 V
XM12 gate_p cascode_p casp_right VDD sg13_lv_pmos w=200u l=0.5u ng=20

* Class-AB control
* The bulk of XM15 and of its replica XMABP2 is tied to the source, in a well of its own, so the body effect does not add to the PMOS stack, which has about 0.18 V left at ss_cold.
* half the branch current, weak inversion, vdsat 107 mV at ss_cold; 7 mV of margin there
XM15 gate_n classab_p gate_p gate_p sg13_lv_pmos w=80u l=0.5u ng=8
* the other half, weak inversion like XM15; 6 mV of margin at ss_cold
XM16 gate_p classab_n gate_n VSS sg13_lv_nmos w=20u l=0.5u ng=2

* Output stage
* 30 fingers of 3.5u: the gate sits 0.36 V below VDD at ff_hot 1.08 V, 0 and 2 mV of margin for XM10 and XM12, and the output gates leave XM15 and XM16 6 mV at ss_cold
XMPO OUT gate_p VDD VDD sg13_lv_pmos w=105u l=1u ng=30
* 0.35u long for its higher threshold: gate_n sits 0.39 V up at ff_hot 1.08 V with vdsat 205 mV, 31 mV of margin with OUT at 0.236 V, so XM6 and XM8 get the rest
XMNO OUT gate_n VSS VSS sg13_lv_nmos w=5.5u l=0.35u ng=5

* Compensation
* 6 pF on each output gate, 12 pF in all for about 30 MHz at ss 85 C
XCCP comp_p gate_p cap_cmim w=63.2u l=63.2u
* nulling resistor, a left half-plane zero near 6 MHz
XRZP OUT comp_p VSS rppd w=1u l=15u
* matches the PMOS side
XCCN comp_n gate_n cap_cmim w=63.2u l=63.2u
* matches the PMOS side
XRZN OUT comp_n VSS rppd w=1u l=15u

* Class-AB bias stacks
* The NMOS stack leaves its source about 0.2 V at 1.08 V and 0 C, less than the 0.23 V that a source on the tail line needs, so it hangs from a weak-inversion PMOS line of its own (low_bias).
* Every replica is built from fingers of the device that it copies. The output carries 51 uA at tt, 32 uA at ss_cold (-36 %) and 70 uA at ff_hot (+38 %), because the stack currents themselves move by about -18 % and +15 %.
* half a unit of the BIASN diode for 5 uA
XMLOWS low_bias sink_gate VSS VSS sg13_lv_nmos w=2.5u l=4u
* weak inversion, so its copies saturate at about 0.12 V
XMLOWD low_bias low_bias VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* four fingers of the diode for 10 uA, the current of one XMNO finger
XMABNS classab_n low_bias VDD VDD sg13_lv_pmos w=40u l=1u ng=4
* two fingers of XM16
XMABN2 classab_n classab_n abn_mid VSS sg13_lv_nmos w=20u l=0.5u ng=2
* one finger of XMNO
XMABN1 abn_drain abn_mid VSS VSS sg13_lv_nmos w=1.1u l=0.35u
* Cascode the replica from the NMOS cascode line, so that its drain sits at the folding-node level (0.25 to 0.3 V) like the drain of XMNO on OUT, and not at its own gate voltage (0.52 V at ss_cold), which a 0.35u channel would feel.
XMABNC abn_mid cascode_n abn_drain VSS sg13_lv_nmos w=30u l=1u ng=3
* three fingers of XMPO
XMABP1 abp_mid abp_mid VDD VDD sg13_lv_pmos w=10.5u l=1u ng=3
* four fingers of XM15, bulk on the source like XM15
XMABP2 classab_p classab_p abp_mid abp_mid sg13_lv_pmos w=40u l=0.5u ng=4
* weak inversion and 8u long, so it holds its current from 0.18 V (ss_cold, 41 mV of margin) to 0.67 V (ff_hot) of drain voltage
XMABPS classab_p stack_bias VSS VSS sg13_lv_nmos w=20u l=8u ng=2
* half a unit of the BIASP diode for 5 uA
XMSTS stack_bias tail_gate VDD VDD sg13_lv_pmos w=3.2u l=2u
* diode for the PMOS stack sink, the same device
XMSTACK stack_bias stack_bias VSS VSS sg13_lv_nmos w=20u l=8u ng=2

* NMOS cascode bias
* a whole unit of the BIASP diode for 10 uA, so the line charges quickly after a wake
XMCNS cascode_diode tail_gate VDD VDD sg13_lv_pmos w=6.4u l=2u
* three fingers of XM8 at about its current density, so the folding nodes sit one XRCN drop above VSS
XMCN cascode_diode cascode_diode cn_foot VSS sg13_lv_nmos w=30u l=1u ng=3
* folding nodes at 0.262 V (ss_cold), 0.274 V (tt), 0.279 V (ff_hot) and 0.249 V (ff_hot 1.08 V), which splits what gate_n leaves at ff_hot between XM6 and XM8
XRCN cn_foot VSS VSS rppd w=0.5u l=51u
* 32 MOhm into 4 pF, about 130 us, which holds the line's own noise near 13 e- at ff_hot; the cascode gates pass 0.04 nA at ff_hot, 1.3 mV across it
XRFCN cascode_diode cascode_n VSS rhigh w=0.5u l=9888u
* bypass while settling; the diode settles the line through about 30 kOhm (XMCN and XRCN), 6 mV short of its level at ss_cold when FAST falls
XMBYCN cascode_diode FAST cascode_n VSS sg13_lv_nmos w=10u l=0.13u
* filter capacitor
XCFCN cascode_n VSS cap_cmim w=51.6u l=51.6u

* PMOS cascode bias
* The divider puts the cascode sources 44 % of the way from VDD to a replica of gate_p, so XM10 and XM12 share what the output gate leaves, and the share follows the gate over the corners.
* half a unit of the BIASN diode for 5 uA
XMCPS cascode_p sink_gate VSS VSS sg13_lv_nmos w=2.5u l=4u
* three fingers of XMPO, 6.8 uA at tt against 5.1 uA for three fingers in XMPO
XMCPO cascp_gate cascp_gate VDD VDD sg13_lv_pmos w=10.5u l=1u ng=3
* sinks the replica and the divider, 13.9 uA at tt
XMCPG cascp_gate sink_gate VSS VSS sg13_lv_nmos w=6u l=4u
* 43 to 55: the top 44 % goes to XRT and XM10, the rest to XM12, which balances their margins at ff_hot 1.08 V
XRCPA VDD cascp_mid VSS rppd w=0.5u l=43u
XRCPB cascp_mid cascp_gate VSS rppd w=0.5u l=55u
* four fingers of XM12 at its current density (1.2 uA a finger at tt)
XMCP cascode_p cascode_p cascp_mid VDD sg13_lv_pmos w=40u l=0.5u ng=4

* Power-down clamps
* pull the PMOS gate lines to VDD
XMOFFBP BIASP PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* thick oxide on the filtered lines, so that the clamps leak no current through the filter resistors
XMOFFTAIL tail_gate PD_N VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMOFFMIR mirror PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
XMOFFGP gate_p PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
XMOFFCP cascode_p PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
XMOFFLOW low_bias PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
XMOFFABP classab_p PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* pull the NMOS gate lines to VSS; cascode_n has none, because FAST keeps its bypass on in power-down and a clamp's leakage would move the filtered line
XMOFFBN BIASN pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
* thick oxide like the tail clamp
XMOFFSINK sink_gate pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMOFFGN gate_n pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
XMOFFCD cascode_diode pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
XMOFFABN classab_n pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
* the NMOS replica's inner nodes, which its cascode leaves floating when the cascode line is low
XMOFFABM abn_mid pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
XMOFFABD abn_drain pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
XMOFFST stack_bias pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u

* Cancel the input gate current
Xcancel INM INP common GEN FAST pd cancel cancel VDD VSS fulrest_canceller

* Estimate wire loads
XCWINM INM VSS cparasitic c=150f
XCWINP INP VSS cparasitic c=20f
XCWCOMMON common VSS cparasitic c=30f
XCWFOLDL fold_left VSS cparasitic c=20f
XCWFOLDR fold_right VSS cparasitic c=20f
XCWMIRROR mirror VSS cparasitic c=10f
XCWGATEP gate_p VSS cparasitic c=10f
XCWGATEN gate_n VSS cparasitic c=10f
XCWOUT OUT VSS cparasitic c=20f
XCWBIASP BIASP VSS cparasitic c=10f
XCWBIASN BIASN VSS cparasitic c=10f
XCWTAIL tail_gate VSS cparasitic c=10f
XCWSINK sink_gate VSS cparasitic c=10f
XCWPD pd VSS cparasitic c=5f
XCWKICKRC kick_rc VSS cparasitic c=5f
XCWKICKMID kick_mid VSS cparasitic c=2f
XCWKICK kick VSS cparasitic c=5f
XCWKICKN kick_n VSS cparasitic c=5f
XCWKICKTAIL kick_tail VSS cparasitic c=5f
XCWKICKSINK kick_sink VSS cparasitic c=5f
XCWCASN cascode_n VSS cparasitic c=10f
XCWCASDIODE cascode_diode VSS cparasitic c=5f
XCWCASP cascode_p VSS cparasitic c=10f
XCWCASPMID cascp_mid VSS cparasitic c=2f
XCWCASPGATE cascp_gate VSS cparasitic c=2f
XCWCNFOOT cn_foot VSS cparasitic c=2f
XCWTOPL top_left VSS cparasitic c=10f
XCWTOPR top_right VSS cparasitic c=10f
XCWCASPL casp_left VSS cparasitic c=10f
XCWCASPR casp_right VSS cparasitic c=10f
XCWCOMPP comp_p VSS cparasitic c=5f
XCWCOMPN comp_n VSS cparasitic c=5f
XCWABP classab_p VSS cparasitic c=10f
XCWABN classab_n VSS cparasitic c=10f
XCWABPMID abp_mid VSS cparasitic c=5f
XCWABNMID abn_mid VSS cparasitic c=5f
XCWSTACK stack_bias VSS cparasitic c=5f
XCWLOW low_bias VSS cparasitic c=10f
XCWBPFDRAIN bpf_drain VSS cparasitic c=5f
XCWBNFDRAIN bnf_drain VSS cparasitic c=5f
XCWBNSDRAIN bns_drain VSS cparasitic c=5f
XCWBNSSWITCH bns_switch VSS cparasitic c=5f
XCWABNDRAIN abn_drain VSS cparasitic c=5f

.ends fulrest_ota

* Gate-current canceller
* The amplifier ties DRIVE to CANCEL. They are separate ports so that a bench can break the loop between the hold capacitor and the cancelling gates.
.subckt fulrest_canceller INM INP COMMON GEN FAST PD DRIVE CANCEL VDD VSS

* Measure the pair's gate current
* The pair's gate current (about 0.9 nA a side at ff_hot) would put OUT about 24 mV below VREF and move VREF through its filter, so a replica's gate current is measured and copied off both inputs.
* The replica is the pair's own 10/0.5u finger, with its drain on its source so that no channel current flows.
* Both of its edges then pass gate current, 1.6 (ff_hot) to 2.1 (ss_cold) times a finger of XM1, because the pair's drains sit 0.08 V above its gates at ff_hot and near them elsewhere.
* The count sits between the two fast corners, where the gate current is largest. 59 fingers leave about -0.02 nA at ff_hot and -0.04 nA at ff_cold, with mismatch inside 0.11 nA.
XMREP replica_source replica replica_source replica_source sg13_lv_pmos w=590u l=0.5u ng=59

* Bias the replica
* It sits on a filtered copy of the pair's common node while the block is on, because any fall of that node after FAST pushes the replica gate down through its capacitance, and only the nA gate current would pull it back.
* 2 MOhm, 2 mV of drop at ff_hot
XRREP replica_top replica_source VSS rhigh w=0.5u l=616u
* opens in power-down, when the common node collapses
XMREPSW replica_top PD COMMON VDD sg13_lv_pmos w=1u l=0.13u
* 4 pF, about 8 us, so the resistor's own noise stays off the replica gate in the shaper's band
XCREP replica_source VSS cap_cmim w=51.6u l=51.6u
* bypass while FAST is high and the block is on; a gate, because the node sits near 0.67 V at ss_cold
XMREPBY COMMON fast_on replica_source VSS sg13_lv_nmos w=2u l=0.13u
XMREPBYP COMMON fast_off replica_source VDD sg13_lv_pmos w=2u l=0.13u

* Hold the replica's bias through power-down
* In power-down a follower at the pair's current density holds the replica's source one pair VSG above GEN, so the loop keeps the drive at its final value and a wake-up starts with it settled.
* about 0.3 uA at ff_hot for the pair's 0.26 V of VSG there; the rhigh current falls to about 0.2 uA at tt and 0.1 uA at ss_cold, where the gate current is a quarter and a tenth
XMFOL VSS GEN follower follower sg13_lv_pmos w=2u l=0.5u
* 3.4 MOhm from VDD, so that the drive that power-down leaves is within about 40 pA of the active one at ff_hot, ff_cold and tt
XRFOL VDD follower VSS rhigh w=0.5u l=1040u
* closes in power-down only
XMFOLSW follower pd_n replica_source VDD sg13_lv_pmos w=1u l=0.13u
* minimum inverter
XMPDP pd_n PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPDN pd_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Integrate the difference on the hold capacitor
* A transconductor of a few nS charges 8 pF, so the loop crosses over far below the shaper's band. Its tail is the gate current of 8 replica fingers, so its gm follows the gate current as the replica gate's own conductance does, and the phase margin holds at every corner.
* 8 pF keeps the crossover at a quarter of the replica gate's own pole.
* The plus terminal is on VSS, because the model's 55 mOhm series resistor on this pA node left the operating point singular.
XCHOLD VSS drive cap_cmim w=73u l=73u
XMSLOWG replica_source slow_gate replica_source replica_source sg13_lv_pmos w=80u l=0.5u ng=8
XMSLOWN slow_gate slow_gate VSS VSS sg13_hv_nmos w=3u l=8u
XMSLOWREF slow_bias slow_gate VSS VSS sg13_hv_nmos w=3u l=8u
XMSLOWD slow_bias slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWT slow_tail slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
* 19 um2 of thin oxide for about 1 mV of offset, with about 1 pA of gate current at ff_hot because the tail sits only 0.25 V above the inputs; long and with the well on VDD, so the output saturates at 0 C
XMSLOWA slow_diode replica slow_tail VDD sg13_lv_pmos w=0.6u l=32u
XMSLOWB drive GEN slow_tail VDD sg13_lv_pmos w=0.6u l=32u
XMSLOWC slow_diode slow_diode VSS VSS sg13_hv_nmos w=3u l=8u
XMSLOWE drive slow_diode VSS VSS sg13_hv_nmos w=3u l=8u

* Raise the gain while FAST is high
* Seven more tail units while FAST is high and the block is on, so the loop's crossover rises eightfold during the wake-up window and drops when FAST falls.
* Their current is steered, not switched off, because a node that only pA devices hold left the operating point singular at ss_cold.
XMFASTP fast_n FAST VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMFASTN fast_n FAST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMONP1 on_mid fast_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMONP2 fast_on PD on_mid VDD sg13_lv_pmos w=0.5u l=0.13u
XMONN1 fast_on fast_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMONN2 fast_on PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOFFP fast_off fast_on VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMOFFN fast_off fast_on VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSLOWTF1 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF2 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF3 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF4 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF5 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF6 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWTF7 tail_fast slow_bias VDD VDD sg13_lv_pmos w=1u l=4u
XMSLOWSW slow_tail fast_off tail_fast VDD sg13_lv_pmos w=1u l=0.13u
* thick oxide, so it steals none of the nA tail while FAST is high
XMSLOWDUMP tail_fast fast_off VSS VSS sg13_hv_nmos w=1u l=0.45u

* Copy the current
* The sink and both copies are four equal 3/8u units each (96 um2, about 1.8 % of current mismatch at 1 nA in weak inversion), drawn as one common-centroid array.
* sinks the replica's gate current and closes the loop; hv for its threshold, since an lv NMOS passes 10 nA at zero gate voltage at ff_hot
XMSINK1 replica cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMSINK2 replica cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMSINK3 replica cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMSINK4 replica cancel VSS VSS sg13_hv_nmos w=3u l=8u
* copy off the inverting input
XMCIN1 INM cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCIN2 INM cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCIN3 INM cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCIN4 INM cancel VSS VSS sg13_hv_nmos w=3u l=8u
* copy off the non-inverting input
XMCREF1 INP cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCREF2 INP cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCREF3 INP cancel VSS VSS sg13_hv_nmos w=3u l=8u
XMCREF4 INP cancel VSS VSS sg13_hv_nmos w=3u l=8u

* Estimate wire loads
XCWREPLICA replica VSS cparasitic c=10f
XCWREPSOURCE replica_source VSS cparasitic c=10f
XCWREPTOP replica_top VSS cparasitic c=2f
XCWFOLLOWER follower VSS cparasitic c=5f
XCWPDN pd_n VSS cparasitic c=2f
XCWCANCEL cancel VSS cparasitic c=10f
XCWDRIVE drive VSS cparasitic c=10f
XCWFASTN fast_n VSS cparasitic c=5f
XCWSLOWBIAS slow_bias VSS cparasitic c=5f
XCWSLOWGATE slow_gate VSS cparasitic c=5f
XCWSLOWTAIL slow_tail VSS cparasitic c=5f
XCWSLOWDIODE slow_diode VSS cparasitic c=5f
XCWTAILFAST tail_fast VSS cparasitic c=5f
XCWONMID on_mid VSS cparasitic c=1f
XCWFASTON fast_on VSS cparasitic c=3f
XCWFASTOFF fast_off VSS cparasitic c=2f
.ends fulrest_canceller
