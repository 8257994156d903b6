# Fulrest

Fulrest is a charge-sensitive preamplifier hard macro in IHP SG13G2 for a battery-powered gamma and X-ray spectrometer. Detector charge is integrated on a 1 pF MIM capacitor and removed through a trimmed 10 MΩ rhigh resistor, so every pulse decays with a 10 µs time constant. The macro runs from 1.08 to 1.32 V between 0 and 85 C. It is powered only during acquisition windows, and wakes from power-down to a settled baseline within 2 µs of EN.

The feedback resistor is a chain of unit rhigh segments, each its own instance with its own capacitance to the substrate. Every bench therefore sees the distributed line's extra noise above 1/(πRC) and its shift of the decay, which a single lumped resistor would hide.

```
            TEST ──┤├── CINJ 20 fF
                          │
 detector ──── IN ────────┼──────────────┬──────────────────────┐
                          │              │ fulrest_fbnet        │
                          │              ├──┤├── Cf 1 pF ───────┤
                          │              ├── rhigh ladder ──────┤
                          │              └── reset T-switch ────┤
                          │    ┌─────────────┐                  │
                          └────┤ −           │                  │
                   VREF ───────┤ + fulrest_ota├─────────────────┴──── OUT (2 pF)
                               └──────┬──────┘
 IBIAS ──── fulrest_bias ─────────────┘  bias lines, VREF and its filter, keeper
                 ▲ PD_N, FAST
 EN, CLK ── fulrest_seq ── RST, READY
 TRIM[3:0], RANGE[1:0] ── fulrest_fbnet
```

## Results

The figures in this README and in the datasheet come from one sign-off run of commit 230bdec on 2026-12-24: `signoff run signoff/fulrest.toml -j 8` took 18 min 49 s on 8 cores and ended in SIGNOFF OPEN, and `signoff run signoff/fulrest_fbnet.toml` on the same commit ended in SIGNOFF PASS. Every binding row of the specification was met at every corner that it names. Two of the project's own rows were missed and stand in `signoff/pending`: `headroom` (2.2 mV at ff_hot against at least 30 mV) and `classab_iq` (71.6 µA at ff_hot against at most 68.5 µA). Every bench simulated the feedback network as extracted from its layout (capacitance only), the amplifier and the bias network from their schematics with estimated wire loads on their internal nodes (150 fF on INM), and the top level's FAST, PD_N and RST lines with wire loads of 20, 15 and 10 fF. In the pulse, wake, pd and power benches the sequencer was synthesised onto the kit's standard cells. The decay measurement changed after that run, with the circuit unchanged, so the benches that read a decay or work at the trimmed code were run again on commit 1ac26e9: `signoff sim signoff/fulrest.toml trim drift enc decay model model_trim -j 8` took 4 min 36 s on 8 cores. The rows decay_trimmed, decay_trimmed_mismatch, decay_tail, decay_untrimmed, decay_drift, decay_large_pulse, enc, enc_corners, enc_mismatch, enc_stretch, model_decay and model_trim take their figures from that run, and every other row from the sign-off run. The datasheet (`doc/datasheet.md`) gives every row with its limit and its worst figure. The ENC is at most 425.7 e- over the five corners (ff_hot) and 429.1 e- over 8 mismatch samples at ss_hot. The stretch goal of 350 e- is missed and stays in `signoff/pending`.

## ENC by device group

The enc bench prints the ENC of each device group ahead of `enc_e`, and says whether the ladder was extracted. The `.noise` run keeps the output spectrum of every noise source, and each source is shaped and divided by the same charge peak as the total, so the sources add in power. A device falls into the first group in `fulrest/enc.py` whose pattern matches its instance path, and into the last group if none does. The bench fails when the sources add up to more than 1 % away from the summed output noise, or when no rhigh or rppd source is among them.

The figures below come from the enc bench of the run of commit 1ac26e9 (rows `enc`, `enc_corners` and `enc_mismatch`), from `.noise` on the transistors of the amplifier and the bias network and on the extracted ladder, at the code that the trim procedure chose at each corner: RANGE 0 TRIM 13 at ss_hot and RANGE 3 TRIM 2 at ff_hot. The architecture's budget, with 150 fF on INM and mismatch, is about 430 e- at ss_hot and 444 e- at ff_hot.

| Group | ss_hot (e-) | ff_hot (e-) |
|---|---|---|
| feedback ladder | 300.8 | 309.9 |
| input pair | 248.5 | 238.2 |
| tail | 39.5 | 42.7 |
| folding sinks | 116.5 | 98.0 |
| PMOS mirror and cascodes | 64.3 | 57.9 |
| filtered bias lines | 10.8 | 20.3 |
| gate-current canceller | 33.1 | 105.7 |
| bypass gates, reset and IN | 80.4 | 10.6 |
| VREF generator and filter | 15.0 | 20.8 |
| bias mirrors | 4.9 | 12.7 |
| host bias mirror (fixture) | 2.0 | 3.2 |
| output stage | 18.3 | 12.8 |
| the rest | 0.7 | 0.9 |
| circuit, from the sources | 424.0 | 424.3 |
| detector leakage shot noise | 34.0 | 34.0 |
| enc_e | 425.3 | 425.7 |

Over the five corners the same run gives 359.6 e- at tt, 344.4 e- at ss_cold and 350.2 e- at ff_cold. Over 8 fixed-seed mismatch samples at ss_hot, each trimmed to its own code, it gives 427.4 to 429.1 e-. The filtered bias lines give at most 20.3 e- and the VREF generator, bias mirrors and host mirror together at most 24.6 e- (ff_hot) at any corner.

At ff_hot the pair's gate current is about ten times that at ss_hot, and the copy of the canceller that draws it out of IN carries its shot noise: the copy's four units give 52.8 e- each, 105.6 e- of the canceller's 105.7 e- (16.5 e- each at ss_hot), read source by source from the same run's `.noise` vectors. The loop that drives them crosses over far below the shaper's band, so its transconductor, hold capacitor and replica give less than 1 e- each. At ss_hot the trim chooses RANGE 0, whose four thick-oxide RANGE1 gates are on, and their channel noise gives most of the 80.4 e- of the bypass gates. At ff_hot the trim chooses RANGE 3, where those gates are off.

## Operating point

The op bench (`benches/op.sp`) runs the channel at the nominal code, active and out of reset, and prints vds − vdsat of every signal-path device of the amplifier, the smallest of them (`headroom_mv`, row `headroom`, at least 30 mV), the output devices' quiescent current (`iq_out_ua`, row `classab_iq`, within 35 % of its tt value) and the supply current. From the sign-off run of commit 230bdec, on the schematics:

| Corner | Smallest vds − vdsat | Output quiescent current | Supply current |
|---|---|---|---|
| tt (1.2 V, 27 C) | 47.8 mV (XM10) | 50.8 µA | 605.6 µA |
| ss_hot (1.08 V, 85 C) | 7.9 mV (XM10) | 37.7 µA | 551.4 µA |
| ff_hot (1.32 V, 85 C) | 2.2 mV (XM8) | 71.6 µA | 668.5 µA |
| ss_cold (1.08 V, 0 C) | 6.0 mV (XM16) | 32.4 µA | 537.4 µA |
| ff_cold (1.32 V, 0 C) | 59.8 mV (XM12) | 68.7 µA | 667.6 µA |

The supply power at ff_hot is 0.882 mW (668.5 µA at 1.32 V); the `active_power` row judges tt, where it is 0.724 mW. Both op rows are missed and stand in `signoff/pending`, with the three attempts recorded in `doc/failures.md`: the output pair's thresholds move by about 295 mV from ss_cold to ff_hot, which leaves too little of 1.08 V for six margins of 30 mV in this output stage.

## Blocks

| Block | Source | Contents |
|---|---|---|
| fulrest_ota | `netlist/fulrest_ota.spice` | Folded-cascode amplifier with a wide PMOS input pair and a class-AB rail-to-rail output, filtered bias lines bypassed while FAST is high, and the canceller of the input pair's gate current |
| fulrest_bias | `netlist/fulrest_bias.spice` | Bias mirrors from IBIAS with its series switch, VREF generator, RF-CF filter with the FAST bypass, keeper |
| fulrest_fbnet | `netlist/fulrest_fbnet.spice` | Cf, CINJ, unit rhigh ladder with its bypass gates, reset T-switch, drivers on kit cells |
| fulrest_seq | `rtl/fulrest_seq.sv` | Wake-up sequencer, synthesised onto the kit's standard cells |
| fulrest | `netlist/fulrest.spice` | Top level, which only connects the blocks |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | Detector node. Signal charge and leakage current leave IN |
| OUT | output | Baseline about 0.25 V, positive steps up to 0.7 V into 2 pF, 1 mV/fC |
| TEST | input | Test charge through CINJ (a 0.5 V step gives 10 fC) |
| IBIAS | input | 5 µA drawn out of the pin by the host's NMOS mirror. The pin is opened in power-down |
| EN | input | High for active, low for power-down and an asynchronous reset of the sequencer. Hold EN low until VDD is within its range, because the sequencer has no power-on reset |
| CLK | input | 20 MHz wake-up clock. It may run in power-down and may stop once READY is high |
| READY | output | High once the baseline has settled |
| TRIM[3:0] | input | Fine decay trim, one rhigh unit a step, code 8 nominal |
| RANGE[1:0] | input | Coarse decay range, 16 units a step, code 1 nominal |

The feedback resistance is N = 16 + 16·RANGE + TRIM units of about 266 kΩ. The decay constant is set in production by `fulrest.trim`, which injects a test charge through TEST, fits the exponential tail of OUT against the baseline before the charge, computes the code from the ladder's expression, and corrects the code from each new measurement, each range by its own, until a code comes round again.

## Layout

The feedback network is the only block drawn so far. `layout/fulrest_fbnet.py` draws it from the kit's PCells and standard cells, and takes every device and size from `netlist/fulrest_fbnet.spice`, so a size change in the schematic needs no change of the script. Draw it into `build/layout/fulrest_fbnet.gds` with:

```
make layout
```

![Layout of the feedback network](doc/fulrest_fbnet_layout.png)

The 79 rhigh units stand side by side as straight strips, with two dummy strips at each end tied to VSS, and Metal1 jumpers join them in ladder order. Each bypass gate sits under the start of its section, and the gates of the three trim sections follow one another under the fixed units. The reset T-switch, Cf and CINJ sit beside the IN end. The drivers are abutted kit cells in one row at the lower left. Source and drain nets run on Metal2 bars above the transistor row, and gate nets on Metal3 tracks below it. Each bypass PMOS sits in an n-well of its own, tied to the bar of its OUT-side node, so no well junction of the line sees the supply. `make layout-plot` regenerates the picture.

Check the block alone with `signoff run signoff/fulrest_fbnet.toml`, which runs the kit's DRC deck, LVS, capacitance extraction, the ladder noise row on the extracted netlist and the planted layout fault. `signoff extract signoff/fulrest_fbnet.toml fulrest_fbnet` takes a few seconds and is the quick check of LVS. `signoff/fulrest.toml` names the layout, so every bench of the whole circuit simulates the extracted feedback network, while the amplifier and the bias network are still simulated from their schematics. The schematic of the feedback network therefore carries no wire-load estimates.

Figures from `signoff run signoff/fulrest_fbnet.toml` on commit 230bdec (verdict SIGNOFF PASS):

| Figure | Value |
|---|---|
| Size | 122.2 µm × 106.7 µm (13,035 µm²) |
| DRC, kit deck | 0 errors |
| LVS | matched |
| Extracted wiring capacitance | 1042 fF in all |
| Ladder noise against the closed form at tt and the top code, extracted | 1.67 % (at most 15 %) |
| Planted layout fault (a dummy tie that reaches one strip too far) | caught by LVS |

The thick-oxide gates of the RANGE1 sections and their charge dummies hang their gate capacitance on every eighth node of the line, so the line is less uniform than the closed form assumes. With 16 µm gates and 6.75 µm dummies the ladder's error against the closed form was 14.1 %. The gates are now 2.5 µm with 1.25 µm dummies, and the error is 1.67 %. Both figures come from the ladder bench at the top code, where every unit is in circuit. At lower codes the bypassed sections leave their capacitance on the shorted nodes, so the line is not uniform, and the error exceeds the 15 % stretch goal.

## Wake-up

EN high starts the bias at once. The sequencer counts 20 MHz clock edges after EN rises. It holds FAST high for about 1.2 µs (24 cycles) and RST for about 1.3 µs (26 cycles), and raises READY after about 1.8 µs (36 cycles). Its clock then stops at the kit's latch-based clock gate. While FAST is high, the VREF filter resistor and the amplifier's filtered bias lines are bypassed, the line diodes carry one and a half times their current in as many more units, the NMOS half of every bypass gate of the ladder is closed, and the canceller's loop runs with eight times its gain, so that a power-down of any length restarts the same window. The lines must be within about 1 mV of their levels when FAST falls: a tail line that still moves afterwards drags the common node, and the pair's 5 pF of gate capacitance puts that charge on Cf. In power-down a keeper holds VREF, OUT and, through the closed reset switch, IN and the whole ladder near 0.25 V, so no RC line has to charge at wake-up.

The wake bench judges the baseline against a reference channel in the same deck, which is active and out of reset from the start. It prints VREF's error at every fall of FAST and OUT's error when READY rises, and a wake-up whose crossing or window the transient does not show voids the run instead of reading as 0. Over mismatch the reference channel draws a sample of its own, so the short wake bench (`benches/wake_short.sp`) takes each die's final value from an operating point of the same sample and then runs 5.2 µs of wake-up at the top code, about 5 s a sample. The project row `wake_mismatch` runs it over 8 samples at ff_cold, and `doc/wake_mismatch.md` records both fast corners.

## Sequencer checks

The sequencer is checked at RTL in Icarus, with the kit's Verilog models of the AND gate and the clock gate that it instantiates, and is placed and routed by the kit's stock OpenROAD-flow-scripts flow. Both are command benches of `signoff/fulrest.toml`, and you can run them alone:

```
make logic
make flow
```

`make logic` compiles and runs two benches from `tests/logic` in `build/logic`. The testbench runs a 20 MHz clock and counts rising edges of CLK after EN rises. It expects FAST to fall at edge 24, RST at edge 26 and READY to rise at edge 36, with no change of any output after READY. It repeats the wake-up after EN pulses of 20 ns and 35 ns (one across a rising edge of CLK), with CLK stopped while EN is high, and checks the power-down outputs (PD_N low, FAST and RST high, READY low). It counts the edges of the gated clock inside the sequencer, which must be exactly 36 up to READY and none while EN is low or READY is high. The reset test starts with CLK and EN unknown, takes CLK through 0, 1, x and z with EN low and then through wake-ups and stops, and counts every nanosecond sample with an unknown output once EN has been low.

`make flow` runs the stock flow with the files in `flow` into `build/flow`. It repairs at the slow (1.08 V, 125 C) and the fast (1.32 V, −40 C) corners with a hold margin of 0.1 ns, and the constraints derate every delay by 5 %. EN is asynchronous to CLK and is left untimed, because its release can only change the synchroniser's first stage on the next edge. The clock tree is built within the kit's fanout limit of 8, the routing tracks follow the cells' grid, and the fill uses no decap cells. The slacks are read from the flow's final metrics, as the worst over both corners.

Each runner fails when a tool, a file or a printed count is missing, when a count does not agree with the bench's own pass and FAIL lines, or when the flow stops. It prints these figures, here from `signoff sim signoff/fulrest.toml logic --corner tt` and `signoff sim signoff/fulrest.toml flow --corner tt`:

| Row (bench) | Figure | Limit | Result |
|---|---|---|---|
| logic_checks (logic) | `checks` | at least 20 | 39 |
| logic_failures (logic) | `failures` | 0 | 0 |
| logic_reset_unknown (logic) | `unknown_after_reset` | 0 | 0 |
| flow_setup_slack (flow) | `setup_slack_ns` | at least 0 ns | 38.62 ns |
| flow_hold_slack (flow) | `hold_slack_ns` | at least 0 ns | 0.107 ns |
| flow_route_violations (flow) | `route_violations` | 0 | 0 |

The planted fault `tests/faults/ready_one_edge_late.patch` makes READY rise one edge late, and the testbench catches it.

## Gate-current cancellation

The input devices pass about 0.9 nA of gate current a side at ff_hot. A replica made of the pair's own 10/0.5 µm finger, 59 fingers with the drain on the source, sits on a copy of the pair's common node filtered by 2 MΩ and 4 pF, which FAST bypasses. A sink of four thick-oxide 3/8 µm units takes the replica's gate current, and two equal copies of the sink draw the same current out of IN and out of VREF's filter. The sink and the copies are drawn as one common-centroid array.

The replica's gate integrates the difference between its gate current and the sink's. A transconductor of a few nS compares the replica's gate with GEN and charges an 8 pF hold capacitor that drives the sink and the copies. Its tail is the gate current of eight more replica fingers, so its gain follows the gate current as the replica gate's own pole does. The loop therefore crosses over far below the shaper's band, at 6 Hz at ss_cold and 230 Hz at ff_hot, and nothing of the loop's bias reaches IN in the band. While FAST is high and the block is on, seven more tail units raise its gain eightfold.

The loop keeps running in power-down. There the common node collapses, so a follower at the pair's current density (2/0.5 µm from 3.4 MΩ of rhigh, about 0.3 µA at ff_hot) holds the replica's source one pair VSG above GEN. The drive is then close to its final value at every wake-up, and the window only trims it. The canceller bench (`benches/canceller.sp`) breaks the loop at the hold capacitor in a copy of the canceller on the channel's own levels for the AC run, and runs two wake-ups at the top code, the second after 50 ns of power-down. It prints the copies' error current when FAST falls, the error that the drive leaves on Cf from RST's fall to 2 µs (row `canceller_error`, ±0.3 mV), OUT over the 5 µs after FAST falls, and the phase margin of the loop after FAST falls (row `canceller_margin`, 60° or more).

From the canceller bench of the sign-off run of commit 230bdec, at the top code, after a long power-down (first wake-up) and then after 50 ns of power-down (second wake-up):

| Figure | ff_hot | ss_cold |
|---|---|---|
| Error current of the copies when FAST falls, first and second wake-up (the drive's distance from its final value) | +31.2 pA, +29.2 pA | −20.1 pA, −20.1 pA |
| Error that the drive leaves on Cf from RST's fall to 2 µs (`canceller_error`) | +0.022 mV, +0.020 mV | −0.014 mV, −0.014 mV |
| OUT against its final value 1, 2, 3, 4 and 5 µs after FAST falls | +0.26, +0.70, +0.86, +0.88, +0.86 mV | −3.10, −2.80, −2.55, −2.35, −2.21 mV |
| Largest distance of OUT from its final value over those 5 µs, first and second wake-up | 1.33 mV, 1.26 mV | 3.73 mV, 3.35 mV |
| Crossover and phase margin of the loop after FAST falls, AC run (`canceller_margin`) | 230 Hz, 64.0° | 5.7 Hz, 84.4° |

The phase margin is 77.5° at tt, 71.5° at ss_hot and 71.6° at ff_cold. The error on Cf is within ±0.026 mV at every corner. OUT's slow return after FAST falls is not the canceller's: at the top code the detector's 100 pA leaves about 2.8 mV across Rf of 27.9 MΩ, which the reset clears and which returns with Rf·Cf, and the switch charges add to it. The wake-up's own error budget is kept apart from the canceller's.

A replica finger passes 1.6 (ff_hot) to 2.1 (ss_cold) times the gate current of a finger of the pair, because both of its edges sit at the gate-source voltage while the pair's drain edge sits near the folding node. The finger count therefore sits between ff_hot and ff_cold, where the gate current is largest. The leak bench prints the net current into IN at the bottom, nominal and top codes and the current into VREF's filter, and the project row `input_current_mismatch` runs it over 8 samples at ff_hot and ff_cold.

## Using the repository

You need ngspice 45, OpenVAF, Yosys (with read_slang), KLayout 0.30, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Python 3 with NumPy, pytest and Matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. `make` synthesises the sequencer and writes its transistor netlist to `build/seq/`, and compiles the channel model to `build/model/fulrest.osdi`.

Run the whole circuit at the typical corner, which prints its gain, decay constant and wake-up time:

```
make run
```

Run the tests of the product code:

```
make test
```

Run the records that CI leaves out, the crossings of the ranges and the wake-up over 8 mismatch samples:

```
make crossings
make wake-mismatch
```

Run the records on the channel model, the pile-up sweep, the trim over 200 mismatched dies and the ENC at ss_hot beside the transistors' (about 1, 1 and 6 minutes):

```
make pileup
make trim-mismatch
make model-noise
```

Regenerate the datasheet's plots from the runs that it names and the model records:

```
make datasheet-runs
make plots
```

`.ci/run` builds everything, including the layout, runs the tests, signs off the feedback network alone and then runs `signoff run signoff/fulrest.toml` over every corner, then prints `signoff/pending`, the list of rows not met yet and parts not built yet. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

- `doc/design_review.rst` holds the findings of the design review of the plan, with their fixes and the runs that cover them.
- `doc/failures.md` holds the design failures met so far, with their causes and fixes.
- `doc/datasheet.md` is the datasheet, with its curves.
- `doc/crossings.md` and `doc/wake_mismatch.md` hold the records of `make crossings` and `make wake-mismatch`, and `doc/model_records.md` those on the channel model.
