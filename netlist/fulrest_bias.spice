* Fulrest bias and reference

.subckt fulrest_bias IBIAS PD_N FAST VREF GEN OUT BIASP BIASN VDD VSS

* Buffer power-down and bypass controls
* minimum inverter, 0.18u long to cut leakage at ff 85 C
XMINV1P pd PD_N VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* minimum inverter
XMINV1N pd PD_N VSS VSS sg13_lv_nmos w=0.3u l=0.18u
* minimum inverter, 0.18u long to cut leakage at ff 85 C
XMINV2P en pd VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* minimum inverter
XMINV2N en pd VSS VSS sg13_lv_nmos w=0.3u l=0.18u
* minimum inverter, 0.18u long to cut leakage at ff 85 C
XMINV3P fast_n FAST VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* minimum inverter
XMINV3N fast_n FAST VSS VSS sg13_lv_nmos w=0.3u l=0.18u
* minimum inverter, 0.18u long to cut leakage at ff 85 C
XMINV4P fast_on fast_n VDD VDD sg13_lv_pmos w=0.5u l=0.18u
* minimum inverter
XMINV4N fast_on fast_n VSS VSS sg13_lv_nmos w=0.3u l=0.18u

* Take the 5 uA input
* two 1.4u/1.4u units at 2.5 uA each, small gate area so the 5 uA input slews the line in under 100 ns
XMPIN pgate pgate VDD VDD sg13_lv_pmos w=2.8u l=1.4u ng=2
* Stack the NMOS switch, because one off NMOS leaks about 25 nA at ff 85 C and the pin must stay under 10 nA.
* 1u wide pair, about 4 nA when stacked
XMSWN1 pgate en ibias_mid VSS sg13_lv_nmos w=1u l=0.5u
* 1u wide pair
XMSWN2 ibias_mid en IBIAS VSS sg13_lv_nmos w=1u l=0.5u
* helps the stack at 1.08 V, leaks under 1 nA
XMSWP pgate pd IBIAS VDD sg13_lv_pmos w=2u l=0.5u
* pulls the PMOS gate line to VDD in power-down
XMPUP pgate en VDD VDD sg13_lv_pmos w=0.5u l=0.18u

* Filter the mirror gate line
* The host's mirror and the input diode would reach the amplifier's bias lines in the shaper's band, so their copies hang on a filtered line.
* The generator stays on the input diode, because a shift of the filtered line would move GEN by about three times as much.
* 2 MOhm, so the copies' gate current (0.22 nA at ff_hot) moves the filtered line by 0.44 mV (0.36 mV at ff_cold); corner near 15 kHz
XRPG pgate pgate_filter VSS rhigh w=0.5u l=617u
* bypass while FAST is high, a gate because the line sits 0.45 V (ss_cold) to 0.8 V (ff_hot) above VSS
XMBYPGN pgate fast_on pgate_filter VSS sg13_lv_nmos w=2u l=0.13u
XMBYPGP pgate fast_n pgate_filter VDD sg13_lv_pmos w=2u l=0.13u
* 2 pF to VDD, with about 0.5 pF of gates
XCPG pgate_filter VDD cap_cmim w=36.5u l=36.5u
* The falling power-down line pulls the filtered line down by about 0.54 VDD at wake, because the 5 uA input alone would take 0.5 us to slew it.
* The line needs 0.53 (ff_hot) to 0.63 V (ss_cold), and the diode settles the rest within 0.1 mV before FAST falls.
XCKPG pgate_filter pd cap_cmim w=44u l=44u

* Mirror the bias outputs
* 16 units for 40 uA, so the line diode settles 84 pF within the window
XMPBN BIASN pgate_filter VDD VDD sg13_lv_pmos w=22.4u l=1.4u ng=16
* 16 units for 40 uA into the NMOS diode, so that its noise is a third of a 5 uA copy's against the BIASP current
XMPFD ngate pgate_filter VDD VDD sg13_lv_pmos w=22.4u l=1.4u ng=16
* 40 uA in strong inversion, so the diode sits near the BIASP voltage and the 1:1 copy has no Vds error
XMNIN ngate ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=16
* 16 units for the 40 uA sink, like the BIASN source
XMNBP biasp_sw ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=16
* series switch, stacked on the sink to cut its leakage at ff 85 C, four times the old width for the same 30 mV drop
XMBPSW BIASP en biasp_sw VSS sg13_lv_nmos w=8u l=0.5u ng=2
* Add to the BIASP current while FAST is high
* The amplifier switches in one and a half times its line diodes for the same window, so the lines keep their levels and settle two and a half times faster before FAST falls.
* 24 units of the BIASP sink for 60 uA, stacked on two switches so that it leaks nothing in power-down
XMNBPF biasp_fast ngate VSS VSS sg13_lv_nmos w=12u l=4u ng=24
XMBPFEN biasp_fast_en en biasp_fast VSS sg13_lv_nmos w=24u l=0.5u ng=6
XMBPFSW BIASP fast_on biasp_fast_en VSS sg13_lv_nmos w=24u l=0.5u ng=6

* pulls the NMOS gate line to VSS in power-down
XMNDN ngate pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u

* Generate the reference
* The follower drives CF while FAST is high, so a kick from the amplifier's inputs late in the window decays
* with 0.05 to 0.08 us at every corner. A plain 4.5 kOhm source left 1.3 to 1.6 mV at the second FAST fall at ss.
* four units for 10 uA into the set branch
XMPSET gen_set pgate VDD VDD sg13_lv_pmos w=5.6u l=1.4u ng=4
* one finger of the follower at the same current density, so the two gate-source voltages nearly cancel
XMNSET gen_set gen_set set_foot VSS sg13_lv_nmos w=10u l=0.2u
* four units of the load, 24 kOhm, so 10 uA sets 0.25 V
XRSET1 set_foot set1 VSS rppd w=2u l=41u
XRSET2 set1 set2 VSS rppd w=2u l=41u
XRSET3 set2 set3 VSS rppd w=2u l=41u
XRSET4 set3 set_sw VSS rppd w=2u l=41u
* opens the set branch in power-down
XMSETSW set_sw en VSS VSS sg13_lv_nmos w=2u l=0.18u
* holds the follower off in power-down
XMSETDN gen_set pd VSS VSS sg13_lv_nmos w=0.5u l=0.18u
* 40 to 50 uA, 0.95 to 1.3 mS, four fingers of the set device
XMNF VDD gen_set GEN VSS sg13_lv_nmos w=40u l=0.2u ng=4
* one unit of 6 kOhm, 40 uA at 0.25 V
XRGEN GEN gen_foot VSS rppd w=2u l=41u
* opens the load in power-down, wide so its drop is a few mV
XMGEN gen_foot en VSS VSS sg13_lv_nmos w=10u l=0.18u ng=2

* Hold the generator node in power-down
* The keeper never turns off. Its 11:3 ratio of 60u units sets about 0.257 V at 1.2 V and 0.44 uA.
* The divider follows VDD, so at 1.08 V and 1.32 V it sits 20 to 35 mV off the generator and the bypass settles that out after wake.
XRKT1 VDD keep1 VSS rhigh w=0.5u l=60u
XRKT2 keep1 keep2 VSS rhigh w=0.5u l=60u
XRKT3 keep2 keep3 VSS rhigh w=0.5u l=60u
XRKT4 keep3 keep4 VSS rhigh w=0.5u l=60u
XRKT5 keep4 keep5 VSS rhigh w=0.5u l=60u
XRKT6 keep5 keep6 VSS rhigh w=0.5u l=60u
XRKT7 keep6 keep7 VSS rhigh w=0.5u l=60u
XRKT8 keep7 keep8 VSS rhigh w=0.5u l=60u
XRKT9 keep8 keep9 VSS rhigh w=0.5u l=60u
XRKT10 keep9 keep10 VSS rhigh w=0.5u l=60u
XRKT11 keep10 GEN VSS rhigh w=0.5u l=60u
XRKB1 GEN keep12 VSS rhigh w=0.5u l=60u
XRKB2 keep12 keep13 VSS rhigh w=0.5u l=60u
XRKB3 keep13 VSS VSS rhigh w=0.5u l=60u

* Park OUT on the keeper in power-down
* small, so OUT sees about 0.5 fF in active mode
XMOUT OUT pd GEN VSS sg13_lv_nmos w=0.5u l=0.5u

* Filter the reference
* 51 units of 266 kOhm for RF of 13.6 MOhm and 12 plates of 8 pF for CF of 96 pF, RF*CF^2 = 1.25e-13 Ohm*F^2 at tt.
* RF is as long as the current that the canceller leaves on VREF allows: 64 pA drops 0.65 mV across it at ff_cold.
XRF1 GEN filter1 VSS rhigh w=0.5u l=82u
XRF2 filter1 filter2 VSS rhigh w=0.5u l=82u
XRF3 filter2 filter3 VSS rhigh w=0.5u l=82u
XRF4 filter3 filter4 VSS rhigh w=0.5u l=82u
XRF5 filter4 filter5 VSS rhigh w=0.5u l=82u
XRF6 filter5 filter6 VSS rhigh w=0.5u l=82u
XRF7 filter6 filter7 VSS rhigh w=0.5u l=82u
XRF8 filter7 filter8 VSS rhigh w=0.5u l=82u
XRF9 filter8 filter9 VSS rhigh w=0.5u l=82u
XRF10 filter9 filter10 VSS rhigh w=0.5u l=82u
XRF11 filter10 filter11 VSS rhigh w=0.5u l=82u
XRF12 filter11 filter12 VSS rhigh w=0.5u l=82u
XRF13 filter12 filter13 VSS rhigh w=0.5u l=82u
XRF14 filter13 filter14 VSS rhigh w=0.5u l=82u
XRF15 filter14 filter15 VSS rhigh w=0.5u l=82u
XRF16 filter15 filter16 VSS rhigh w=0.5u l=82u
XRF17 filter16 filter17 VSS rhigh w=0.5u l=82u
XRF18 filter17 filter18 VSS rhigh w=0.5u l=82u
XRF19 filter18 filter19 VSS rhigh w=0.5u l=82u
XRF20 filter19 filter20 VSS rhigh w=0.5u l=82u
XRF21 filter20 filter21 VSS rhigh w=0.5u l=82u
XRF22 filter21 filter22 VSS rhigh w=0.5u l=82u
XRF23 filter22 filter23 VSS rhigh w=0.5u l=82u
XRF24 filter23 filter24 VSS rhigh w=0.5u l=82u
XRF25 filter24 filter25 VSS rhigh w=0.5u l=82u
XRF26 filter25 filter26 VSS rhigh w=0.5u l=82u
XRF27 filter26 filter27 VSS rhigh w=0.5u l=82u
XRF28 filter27 filter28 VSS rhigh w=0.5u l=82u
XRF29 filter28 filter29 VSS rhigh w=0.5u l=82u
XRF30 filter29 filter30 VSS rhigh w=0.5u l=82u
XRF31 filter30 filter31 VSS rhigh w=0.5u l=82u
XRF32 filter31 filter32 VSS rhigh w=0.5u l=82u
XRF33 filter32 filter33 VSS rhigh w=0.5u l=82u
XRF34 filter33 filter34 VSS rhigh w=0.5u l=82u
XRF35 filter34 filter35 VSS rhigh w=0.5u l=82u
XRF36 filter35 filter36 VSS rhigh w=0.5u l=82u
XRF37 filter36 filter37 VSS rhigh w=0.5u l=82u
XRF38 filter37 filter38 VSS rhigh w=0.5u l=82u
XRF39 filter38 filter39 VSS rhigh w=0.5u l=82u
XRF40 filter39 filter40 VSS rhigh w=0.5u l=82u
XRF41 filter40 filter41 VSS rhigh w=0.5u l=82u
XRF42 filter41 filter42 VSS rhigh w=0.5u l=82u
XRF43 filter42 filter43 VSS rhigh w=0.5u l=82u
XRF44 filter43 filter44 VSS rhigh w=0.5u l=82u
XRF45 filter44 filter45 VSS rhigh w=0.5u l=82u
XRF46 filter45 filter46 VSS rhigh w=0.5u l=82u
XRF47 filter46 filter47 VSS rhigh w=0.5u l=82u
XRF48 filter47 filter48 VSS rhigh w=0.5u l=82u
XRF49 filter48 filter49 VSS rhigh w=0.5u l=82u
XRF50 filter49 filter50 VSS rhigh w=0.5u l=82u
XRF51 filter50 VREF VSS rhigh w=0.5u l=82u
XCF1 VREF VSS cap_cmim w=73u l=73u
XCF2 VREF VSS cap_cmim w=73u l=73u
XCF3 VREF VSS cap_cmim w=73u l=73u
XCF4 VREF VSS cap_cmim w=73u l=73u
XCF5 VREF VSS cap_cmim w=73u l=73u
XCF6 VREF VSS cap_cmim w=73u l=73u
XCF7 VREF VSS cap_cmim w=73u l=73u
XCF8 VREF VSS cap_cmim w=73u l=73u
XCF9 VREF VSS cap_cmim w=73u l=73u
XCF10 VREF VSS cap_cmim w=73u l=73u
XCF11 VREF VSS cap_cmim w=73u l=73u
XCF12 VREF VSS cap_cmim w=73u l=73u
* about 250 Ohm at 0.25 V (460 Ohm at ss), small against the source
XMBYN GEN fast_on VREF VSS sg13_lv_nmos w=4u l=0.13u
* completes the gate, mostly off at 0.25 V
XMBYP GEN fast_n VREF VDD sg13_lv_pmos w=2u l=0.13u

* Estimate wire loads
XCWPGATE pgate VSS cparasitic c=8f
XCWPGATEF pgate_filter VSS cparasitic c=10f
XCWNGATE ngate VSS cparasitic c=4f
XCWIBIAS IBIAS VSS cparasitic c=5f
XCWBIASN BIASN VSS cparasitic c=5f
XCWBIASP BIASP VSS cparasitic c=5f
XCWGEN GEN VSS cparasitic c=10f
XCWGENSET gen_set VSS cparasitic c=5f
XCWVREF VREF VSS cparasitic c=5f
XCWOUT OUT VSS cparasitic c=1f
XCWPD pd VSS cparasitic c=3f
XCWEN en VSS cparasitic c=5f
XCWFAST_N fast_n VSS cparasitic c=2f
XCWFAST_ON fast_on VSS cparasitic c=2f
XCWBIASPFAST biasp_fast VSS cparasitic c=10f
XCWBIASPFASTEN biasp_fast_en VSS cparasitic c=5f

.ends fulrest_bias
