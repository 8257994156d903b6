# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## Bypass gates too weak at mid-rail at ss_cold

At ss_cold the decay constant after a 0.7 V pulse was 1.7 % longer than after the trim pulse (decay bench, ss_cold, schematic, first-cut amplifier). The bypassed TRIM sections sit 24 units from IN at the nominal code, so their node rises to about 0.67 V during the decay. There the transmission gates of 0.5/0.13 um (NMOS) and 1/0.13 um (PMOS) reached 118 kOhm, because neither device is far above its threshold at 1.08 V and 0 C. The gates were widened to 3/0.13 um and 8/0.13 um, which keeps them below 11.4 kOhm from 0.2 to 1.05 V at ss_cold, and the difference fell to 0.23 %. Off, the wider gate still leaks less than 1 nA at ff_hot, about 0.7 GOhm across a section. The gates were later set to 4/0.13 um and 5/0.13 um to balance the charge they inject when they open (see the top-code wake-up below); they then measure at most 8.4 kOhm from 0.2 to 1.05 V at ss_cold, and the decay after a 0.7 V pulse is 0.33 % from that after the trim pulse there.

## Whole-circuit transients stopped at a clock edge

The first runs of the sequencer on the kit's standard cells stopped with "Timestep too small ... trouble with node vdd" between 0.55 and 2.4 µs, at a clock edge after EN rose (sequencer alone at tt, method=gear, reltol=1e-4). Changing the integration method, reltol, gmin, itl4, the supply's source resistance, or adding 2 fF wire loads on every net only moved the edge at which the run stopped. A build of the kit's PSP 103 source with a print statement showed the cause. The failing step started at the beginning of a clock edge and tried to cross the whole 1 ns edge in one step of about 1 ns: its first Newton iterate put an internal node of the clock gate at −3.5 V and the gated clock at 4.8 V, later iterates ran to 10^45 V, and the junction currents became NaN. The kit's MOS model has no Newton limiting, and ngspice hands an OSDI device the last iterate rather than a predicted one when it retries a shorter step, so the run never left the diverged iterate.

A charge tolerance of 1e-16 C (the default 1e-14 C is larger than any standard-cell node's charge) kept the sequencer alone running, at about 6 s of CPU a clock cycle, but the whole circuit still stopped at the start of a clock edge at tt and at ss_cold (pulse bench) and in the power bench. The fix is in the benches' host sources: every 1 ns edge of CLK and EN is built from four quarter steps of 0.25 ns (the fixture's `host_clock`, and EN as a PWL with the same points), so ngspice places a breakpoint every 0.25 ns along each edge and no step crosses an edge. The waveform at the pins is the same 1 ns ramp as before. With it and the default charge tolerance the sequencer alone ran 2.6 µs at all four corners, at about 1.8 s of CPU a clock cycle.

## Amplifier dead after a wake-up

In the first whole-circuit pulse run (pulse bench, tt, schematic) OUT did not step up on the 100 fC pulse: IN sat 36 mV above VREF and OUT drifted down, with a gain of −0.03 mV/fC. A deck of the three analog blocks with the sequencer's timing from sources showed why: in power-down the clamps empty the 15 pF tail gate line and the 18 pF sink gate line, and at wake the 10 µA bias currents need about 0.8 µs to slew them. When the bypass window closed, 0.84 µs after PD_N rose at tt, the tail line was still 0.22 V above its level, and the lines then crept through their 5 MΩ and 500 kΩ filters (time constants of 77 µs and 9 µs). The NMOS cascode line, fed from the tail line, stayed near 0 V, so no current flowed in the folding branches. The benches that start from an operating point never saw it. The fix adds a kick timer of about 0.3 µs at tt that pulls the tail line down and the sink line up through 15 kΩ and 21 kΩ (rppd, at tt) while the bypasses are on, and widens the bypass switches to 20/0.13 µm (10/0.13 µm on the cascode line). In the same deck OUT is now within 2 mV of its final value 0.9 µs after PD_N rises at tt; at ff_hot the shorter bypass window still leaves the tail line settling for tens of µs, with OUT moving by up to 15 mV; the wake bench misses at ff_hot (see the last entry).

## Baseline off by up to 15 mV after a wake-up at the top code

The wake bench (2026-12-23, schematic) missed its 2 µs limit at every corner at the top code (RANGE 3, TRIM 15): 16.4 µs at tt, 18.8 µs at ss_hot, 49.8 µs at ff_hot and 22.9 µs at ss_cold. At the nominal code it met the limit at tt (0.58 µs from a long power-down, 0.67 µs after 50 ns of power-down at a 0.7 V peak), ss_hot and ss_cold, and missed at ff_hot (11.5 µs). A deck of the three analog blocks with the sequencer's timing from sources showed, at the top code and tt, OUT moving away from VREF after RST falls, to −15 mV 6 µs after it, and returning over tens of µs. With RST falling 6.5 µs after FAST instead of 0.2 µs, OUT stayed within 1.3 mV of VREF, so the 79-unit line was still disturbed from FAST's fall, when the bypass gates of the sections in the line turn off, as RST released IN. The disturbance scaled with the gates' size and changed sign with their NMOS to PMOS ratio: −25 mV with 1/8 µm, −15 mV with 3/8 µm, +11 mV with 3/1 µm. With 4/5 µm it stayed within 0.3 mV at tt. The gates are now 4/0.13 µm and 5/0.13 µm, and the wake bench meets the limit at tt (1.05 µs), ss_hot (1.10 µs) and ss_cold (0.89 µs).

## Baseline settling to a leakage offset at ff_hot

At ff_hot the first wake bench missed by far (49.75 µs at the top code, 11.5 µs at the nominal code, schematic). An operating point of the analog blocks at ff_hot, with 1 nA drawn out of IN to measure the feedback resistance, gave 3.39 nA of net current into IN at the nominal code and 1.47 nA at the top code. The PSP operating points showed where it came from: 0.95 nA of gate current out of the inverting input device, mostly through its source overlap, about 375 pA from the gate of each on 4 µm NMOS of a bypass gate, and about 100 pA from each off 5 µm PMOS (junction leakage and overlap tunnelling at 1.07 V). The RANGE1 gates now use thick-oxide NMOS, which pass about 0.01 pA, the other gates have narrower NMOS, and a canceller copies a replica's gate current off both inputs. The leak bench now gives −0.063 to +0.020 nA at the top code over the four corners (extracted feedback network), and the wake bench meets its limit at every corner (worst 1.23 µs at ff_hot).

## Canceller sink stuck at its rail at ff_hot

The first canceller used lv NMOS of 1/1 µm for its sink and copies. In the operating point at ff_hot the replica gate sat at 22 mV instead of 0.24 V and the copies drew 10 nA from IN. At ff_hot and 85 C that device passes 10 nA with no gate voltage, so the loop could not turn it off. The sink and copies are thick-oxide NMOS of 0.6/4 µm, which pass 0.5 pA at zero gate voltage and 1 nA at about 0.33 V.

## Canceller latched through the VREF filter

With the sense amplifier referred to VREF, the operating point put VREF and IN at 0 V at every corner. The copy that sinks current from VREF closed a positive loop through the 12 MΩ filter, with a gain of about 90. The sense amplifier now takes the unfiltered generator node, which is a port of the amplifier.

## Replica gate kicked at wake

In the first wake transient with the canceller (analog blocks with the sequencer's timing from sources, tt) the common node rose by about 0.4 V when the tail started and pushed the 1.2 pF replica gate up by 0.3 V, and later pulled it down. The loop can pull the gate down fast but only the nA gate current pulls it up, so it took tens of µs to recover and OUT moved by up to 14 mV. The replica gate is now held at the reference while FAST is high, and the replica's source, drain and well sit on a copy of the common node filtered by 2 MΩ and 4 pF, which FAST bypasses. The replica is 0.13 µm long, which cuts its capacitance by about three for the same overlap current.

## VREF low after a short power-down

After the second enable of the wake bench at ss_hot VREF stayed 3.1 mV below the reference channel's. While FAST was high the clamp on the replica gate passed the sink's current out of the generator node, and VREF followed it through the bypass. The sink's gate is now held at VSS while FAST is high.

## Charge left in the line when the gates open

With the RANGE1 gates on thick oxide, the baseline at the top code moved by +5.6 mV at tt and by −5 to +12 mV at the other corners after RST fell. A thick-oxide PMOS in the gate balanced the NMOS charge at tt only, because the NMOS channel charge changes with the corner and the PMOS at 0.25 V carries little. Dummies of the same thick-oxide NMOS on both sides of each RANGE1 gate track the corner. With dummies of 6.75 µm beside 16 µm gates, lv gates of 2/2 µm on the RANGE0 and TRIM3 sections and 1.5/4 µm on the other TRIM sections, the baseline stays within 4 mV of its final value from 2 µs at every corner and both codes (analog blocks, schematic ladder). The sizes came from sweeps of a deck of the analog blocks with the sequencer's timing from sources, which is not kept in the project. That balance held at the four first corners only (see the wake-up at ff_cold below).

## Larger bias-line capacitors broke the wake-up

Doubling the tail and sink filter capacitors to 24 pF cut the filtered bias lines' ENC from 70 to 37 e- at ss_hot, but with the kick resistors halved to match, the kick pulled the tail line 0.16 V past its level at ss_cold and the line was still 22 mV off when FAST fell. Raising the cascode line's capacitor to 12 pF left its 5 µA diode unable to charge it within the window, and the baseline missed by 50 mV. Both changes were taken back.

## Phase margin at slow transistors with fast passives

The crossing of ss transistors with bcs resistors and capacitors gave 49.4° at 4 pF, below the 50° limit. More compensation capacitance made it worse (46.5° with 8 pF a side), and a larger nulling resistor helped: 15 µm of rppd in place of 7.7 µm gives at least 62.4° over every corner and crossing. The rise time at ss_hot went from 147 to 155 ns.

## Wake bench over its time-out on the extracted network

On the extracted feedback network the wake bench did not finish in 30 minutes at any corner. The first microsecond took 168 s against 50 s on the schematic, with the same number of Newton iterations. The 777 coupling capacitors of the extraction made each iteration about four times slower with the default sparse solver. With KLU, which the transient decks now select, the first microsecond takes 50 s and the whole bench about 10.5 minutes a corner.

## Operating point of the reference channel

At ss_cold and the top code the wake deck's operating point failed gmin and source stepping, and the transient operating point put the reference channel's VREF 184 mV low. A shunt of 1e14 Ω from every node, already used in the command benches, is now a sign-off option for every run, and the operating point converges.

With the follower-driven VREF generator the same failure came back at ss_cold and the top code: the transient operating point left the reference channel's VREF 187 mV low and its OUT near VSS, so the wake bench missed by 49.7 µs against a wrong final value. The transient operating point powers the reference channel up with FAST low, which the sequencer never does. The wake bench now gives the reference channel's GEN, VREF, IN and OUT a node set of 0.25 V, and the operating point converges at every corner.

## ENC above its budget

The enc bench gives 437.9 e- at ss_hot on the extracted ladder against the budget of about 425 e- (limit 450). The ladder gives 305.5 e-, the input pair 252.2 e-, the folding sinks 119.8 e-, the mirror 69.4 e- and the filtered bias lines 68.9 e-. The sinks already leave only 20 to 30 mV of headroom at ss_hot, so they can't be degenerated without moving the mirror and cascodes. The bias-line filter noise can be halved with twice the capacitance, but the wake-up then needs a new kick (see above).

## Slew of the first model

The first draft of the Verilog-A model limited the amplifier's drive with a clip on its output current, which held OUT to about 16 mV/µs, so the test charge's step never reached its height before the decay began. The amplifier is now a transconductance into one pole at gbw / a0, with the output range set by a clamp on that pole, and the model's decay agrees with the transistors' within 0.2 % at tt.

## Model line too slow at the top ranges

The first model took Cf and the unit capacitance from the line's admittance at 100 Hz, which fits the first-order decay only. At the nominal code it agreed with the transistors, but at RANGE 3 TRIM 15 it gave 24.3 µs against 22.7 µs on the transistors, because the thick-oxide RANGE1 gates hang their capacitance on every eighth node. The model now has a capacitance for each bypass group, and every capacitance is fitted to the extracted network's admittance from 1 to 100 kHz at eight codes (rms error 0.15 %). The model then gives 22.66 µs at the top code and 11.94 µs at RANGE 2 TRIM 0. The transistor channel, fitted in the same way by `fulrest.bench.measure_decay` in a one-off run at tt that the project does not keep, gives 22.66 and 11.94 µs.

## Trim across a range boundary

On 200 model dies at tt (`make trim-mismatch`), the trim procedure left 17 dies between 9.44 and 9.63 µs. Each of them was 8.0 to 8.8 µs at the nominal code, so the first code computed lay in RANGE 2. The ladder's expression is first order in the line's capacitance and reads about 5 % low there, while it is near right in RANGE 1. The single correction carried the RANGE 2 scale back into RANGE 1 and landed two to four steps short. The procedure now keeps a scale for each range it has measured and corrects until a code comes round again, at most six measurements. All 200 dies then trim to 9.85 to 10.14 µs.

## Soft output clamp in the model

The model's output clamp had a softness of 10 mV, so with the second of two 0.7 V pulses 5 µs apart OUT stopped at 1.125 V, where the transistors reach 1.200 V. The pile-up error at 5 µs was −38.8 % against −28.2 % on the transistors. With a softness of 1 mV the model gives −28.9 %.

## Model bench at ff_hot and ss_cold

In the first sign-off run with the model bench (commit 1aaee21), it gave no figure at two corners. At ff_hot the RANGE1 gate came out at −419 Ω in parallel with its section. That gate is a few hundred ohms against 2.1 MΩ of line, and the units' resistance varies by more than that along the extracted line, so the difference from the average unit can fall below zero. Such a gate is now taken as 10 Ω, with a line in the log. Four RANGE1 gates of 10 Ω in place of about 500 Ω change the 8.2 MΩ of the RANGE 1 TRIM 15 line at ff_hot by about 2 kΩ, or 0.02 %. At ss_cold the amplifier deck, with INM tied to OUT through the inductor, failed its operating point, and the transient operating point settled with VREF at 60 mV and OUT at VSS. The amplifier is now measured in the channel at the nominal code, with the feedback network and the detector on IN and the inductor between IN and INM, and its operating point converges at every corner. The bench then gives 0.041 to 0.529 % over the four corners.

## RANGE1 gate floor in the model

The 10 Ω floor above hid a fit that could not resolve the gate at all, and it left the model's RANGE1 gates at a constant unrelated to the circuit. The model bench now measures each bypass gate by itself, with a 5 mV DC step across the gate alone at its code, and the floor is gone.

## Only the first parameter of an alterparam line

The wake bench's second code was meant to be the top code (RANGE 3, TRIM 15), and it set the code with one `alterparam` line of six parameters. ngspice 45 applies the first name=value of such a line and drops the rest without a message, so the second code had been RANGE 3 TRIM 8. Every bench now gives each parameter its own `alterparam` call, and the leak bench, which steps through three codes, prints each code's resistance so that a code that did not take shows in the log.

## Wake-up at ff_cold

At ff MOS, 1.32 V and 0 C the wake bench's top code took 8.5 µs. The 16 µm RANGE1 gates released about 20 fC into the line when FAST fell, and their 6.75 µm dummies had been sized against it at the four first corners. The gates are now 2.5 µm, the smallest that keeps each under 5 % of a unit at ss_cold, with 1.25 µm dummies. The charge into IN at FAST's fall dropped to 1.0 to 1.6 fC at every corner, and the top code wakes within 1.16 µs at ff_cold.

## Dummy size at ss_cold

The wake bench was run at ss_cold and ff_cold with the RANGE1 dummies at 1.0 and 1.5 µm in place of 1.25 µm, on copies of commit 4cbe1d4. OUT's error when READY rises at the top code, first enable, moved as follows.

| Dummies | ss_cold | ff_cold |
|---|---|---|
| 1.0 µm | −4.09 mV, wake 0.967 µs | −1.68 mV, wake 1.156 µs |
| 1.25 µm | −4.44 mV, wake 0.967 µs | −2.57 mV, wake 1.158 µs |
| 1.5 µm | −4.79 mV, wake 2.537 µs | −3.45 mV, wake 1.158 µs |

At 1.5 µm the first wake-up at ss_cold misses 2 µs. About 3 mV of the error at ss_cold is not switch charge: in reset OUT sits at VREF, while its final value lies above it by the detector's 100 pA across the top code's 27.9 MΩ, and that offset returns only with the 28 µs decay. The switch charges then have about 2 mV of the 5 mV window, and the dummies' size moves their sum by 1.4 mV a µm at ss_cold. Smaller dummies help at the cold corners, but at ff_hot OUT already rises 1.3 to 3.7 mV over the first 5 µs from the canceller's overshoot, so they would move that corner towards its own edge. The figure stays open in `signoff/pending`.


## Gate current of the bypass gates at the bottom code

The current into IN was judged at the top code, where every thin-oxide bypass NMOS is off. At the bottom code the on NMOS passed 130 to 180 pA each into the line at ff_hot, and the PMOS wells on VDD leaked through their junctions, so the macro put 1.05 nA into IN. Each NMOS is now two 0.15 µm fingers, and each PMOS well sits on its OUT-side node. The three codes now differ by 8 pA or less.

## Canceller copies and replica

The copy on the non-inverting input was 5/6 of the sink, to allow for the sense input's gate current on the replica node, so the two inputs were cancelled by different amounts. The sense inputs are now small thin-oxide devices whose gate current is about 1 % of the replica's, and the copies are equal. The replica finger still passes 1.6 to 2.1 times a finger of the pair, depending on where the folding nodes sit against the inputs, so the replica's 58 fingers are a choice between ff_hot and ff_cold. Over 8 samples the current into IN is +0.007 to +0.107 nA at ff_hot and −0.113 to −0.003 nA at ff_cold.

## VREF low after a short power-down at ss

At ss_cold the amplifier's common node fell 0.27 V about 0.25 µs after a re-enable and pulled CF down through the input pair's gate capacitance. The 4.5 kΩ generator settled that with 0.35 to 0.41 µs, so VREF was 1.24 mV low at the second fall of FAST and RF·CF then held it. An NMOS source follower now drives GEN with 0.8 to 1.1 kΩ, and the kick decays with 0.05 to 0.08 µs.

## A missing window read as met

A first version of the reworked wake bench printed `wake_us = -1` for a window that the transient did not show, and signoff judged −1 as met against a maximum of 2 µs. The bench now measures OUT at the window's end, so a window outside the transient fails its measure and the run is voided.
## Canceller drive far from its final value when FAST fell

The first cut of the two-mode canceller ran a 5 µA sense amplifier into an 8 pF hold capacitor while FAST was high, and clamped the replica gate to GEN in power-down and during the kick. In the canceller bench at ff_hot the copies' current was 616 pA short of its final value when FAST fell after a long power-down, and 834 pA short after 50 ns of power-down (drive 0.159 V and 0.093 V against about 0.20 V). In power-down the clamped replica gave the loop no error to hold the drive with, and the loop's crossover of about 22 kHz could not recover the drive within the 0.9 µs left of the window. After the short power-down the common node fell by 0.17 V while the tail settled, the replica gate followed it through its 3 pF, and the sense amplifier's 70 µS ran the hold capacitor 80 mV low before FAST fell. The sense amplifier is gone. One transconductor of a few nS charges the hold capacitor in both modes, with eight times its tail while FAST is high, and it keeps running in power-down, where a follower at the pair's current density holds the replica's source. The copies are now within 40 pA of their final current when FAST falls at every corner, and the error they leave at 2 µs is at most 0.03 mV (canceller bench, five corners, schematic).

## Operating point singular at ss_cold with the canceller's fast-mode switch

The first version of the eightfold gain switched seven extra units of the pA mirror that feeds the transconductor's tail. With the switch open, its node was held only by pA devices, and the active operating point at ss_cold failed dynamic gmin, true gmin and source stepping. The transient operating point that followed left the amplifier off, and the op bench printed −230 mV of headroom. The extra units are now PMOS copies of the tail whose current is steered into the tail or into VSS by two switches, so that every node has an on device in both modes. The copy of the canceller in the canceller bench still needs node sets near its levels, without which its operating point failed at tt and ss_cold.

## Bias lines left unsettled when FAST fell

With the tail and sink lines on 84 pF behind 2 MΩ and split 3:1 between filtered and plain diode units, the wake bench missed at the top code after the 50 ns power-down: 29.6 µs at ff_hot and 48.1 µs at ss_cold (schematic), where OUT rose to about +5 mV above the reference channel over 40 µs. An old-lines copy of the same circuit met the row at both corners (0.90 µs at ss_cold). When FAST fell, the tail line was still about 10 mV from its level and the NMOS cascode line 64 mV, because the bypassed diodes settle 84 pF with about 0.28 µs and the kick leaves the lines well past their level. The lines then settled with 40 to 55 µs. Zero-volt sources in series with the pair's gate and the copies showed what reached IN: not the gate current (68 pA against 66 pA in the reference channel) but up to 0.66 nA of displacement current through the pair's 5 pF of gate capacitance, while the common node crept after the tail current. The feedback returns that charge only through Rf, so OUT moved by Rf times it. DC sensitivities were negligible (10 mV on any line moved OUT by less than 20 µV), which is why the operating points never showed it. While FAST is high the bias block now sinks one and a half times the BIASP current, six units of the tail source as much into BIASN, and the amplifier switches in as many more diode units, so the lines keep their levels and settle about two and a half times faster. A first version took the extra BIASN current from 48 units on the bias block's input line and three times the current in all. It settled the lines faster still, but those gates slowed the input line, which also sets GEN, and left VREF 1.1 to 2.0 mV off when FAST fell (wake bench at ss_cold, ss_hot and ff_hot). The extra BIASN current now hangs on the 84 pF tail line, where six more gates make no difference.

## Amplifier stack out of saturation at the corners

The operating-point bench gives vds − vdsat of every signal-path device at the nominal code. Three attempts to give each at least 30 mV at the five corners are recorded here (`signoff sim signoff/fulrest.toml op` at each corner, schematic, each on the tree of its day with the canceller and bias lines then in it).

| Attempt | tt | ss_hot | ff_hot | ss_cold | ff_cold | iq_out at ss_cold, tt, ff_hot |
|---|---|---|---|---|---|---|
| 1. Cascode biases that follow replicas of the output gates, replicas built from the fingers they copy, XM15 in a well of its own | 45.8 mV (XM8) | 7.4 mV (XM6) | −11.6 mV (XM8) | 26.2 mV (XM16) | 36.5 mV (XM8) | 34.1, 52.6, 72.0 µA |
| 2. Attempt 1 with a shorter XMNO of 5 fingers, XMPO of 30 fingers, a cascoded NMOS stack replica, 3 kΩ mirror resistors with 100/1.25 µm devices, a 43:55 cascode divider | 47.7 mV (XM10) | 7.7 mV (XM10) | 3.2 mV (XM8) | 6.0 mV (XM16) | 59.8 mV (XM12) | 32.4, 50.7, 70.3 µA |
| 3. Attempt 2 with the folding sinks and every sink-line device twice as wide at the same length | 30.2 mV | −13.5 mV (XM10) | −0.8 mV (XM8) | 15.6 mV (XM15) | 50.0 mV | 29.9, 46.9, 64.6 µA |

Attempt 2 is kept. The stack does not close at 1.08 V because the output pair's thresholds move by about 295 mV from ss_cold to ff_hot. At ss_cold XM15 and XM16 need VDD − vsg(XMPO) − vgs(XMNO) of about 137 mV. At ff_hot XM6, XM8 and XMNO share what gate_n leaves above the sink line's 253 mV of overdrive and the cascode's weak-inversion floor of 138 mV. About 50 to 80 mV are then left for six margins. Wider sinks (attempt 3) lower the overdrive but move the squeeze to the PMOS mirror through the cascode bias. Closing it needs a different output stage or a higher baseline. The class-AB current stays about ±36 % around its tt value in all three, because the stack currents move by −18 % and +15 % with their copies' drain voltages. Both rows stay open in `signoff/pending`.

## Trimmed decay read long at the long codes

At the long codes the ladder's own capacitance holds OUT nearly flat for the first microseconds after a charge. Its local time constant was 42 µs 1 µs after the test charge and 10.4 µs at 4 µs, at ff with bcs passives, 27 C and RANGE 2 TRIM 14, and only then did OUT follow one exponential of 9.20 µs. The trim's fit, one exponential with a free baseline from 1 to 40 µs, set its baseline about 0.25 mV low and read that code as 10.03 µs, so the trim chose it at every supply. Fitted from 1, 2, 3, 5 and 10 µs, the same waveform gave 10.03, 9.65, 9.45, 9.28 and 9.20 µs. The row `decay_trimmed` printed the same fit that the trim minimises and passed. A project row, `decay_tail`, now reads the tail from 8 to 40 µs against the baseline before the charge, and it missed at ff_hot with 9.204 µs (`signoff sim signoff/fulrest.toml trim --corner tt,ss_hot,ff_hot --at temp=27`, commit 7f5bcb8). The fit now takes its baseline from the microsecond before the charge and starts 6 µs after it. The trim then chooses RANGE 3 TRIM 2 at ff_hot, whose tail is 9.963 µs.

The first run with the new fit showed a second fault in the bench. On mismatch sample 8 at ff_hot, the operating point of RANGE 3 TRIM 2 needed true gmin stepping under KLU and left the canceller's slow loop off its balance. OUT then drifted by about 20 µV/µs before the charge, and the fit read 10.77 µs against 10.02 µs with the sparse solver, so the trim settled on RANGE 3 TRIM 0 at 9.727 µs. A tighter reltol of 1e-5 removed the drift there but started OUT at 0.49 V at tt. The transistor benches now read OUT less a second run without the charge, which starts from the same operating point and drifts alike. With both changes the eight samples trim to 10.014 to 10.043 µs at ff_hot.

## Layout build lost to a parallel KLayout run

The sign-off's fault runs build two patched copies with `make layout` at the same time. The kit's PyCell library writes each preprocessed cell to `bondpad_code_pre.py` and the like in Python's temporary folder, loads it and removes it, so one KLayout run removed the other's copy before it was loaded and the build stopped with FileNotFoundError (`.ci/run` on commit caa402b, fault unit_length_slip_model). Two checkouts building side by side reproduced it once in 30 paired builds. The Makefile now gives each checkout's KLayout its own temporary folder, build/tmp; 60 paired builds after the change all passed.
