# Fulrest datasheet

Fulrest is a charge-sensitive preamplifier hard macro in IHP SG13G2 for a battery-powered gamma and X-ray spectrometer. You connect a detector to IN, and each pulse of charge appears at OUT as a positive step of 1 mV/fC that decays with a 10 µs time constant. The charge is integrated on a 1 pF MIM capacitor and removed through a trimmed ladder of 266 kΩ rhigh units. The macro runs from 1.08 to 1.32 V between 0 and 85 C. You power it only during acquisition windows, and it wakes from power-down to a settled baseline within 2 µs of EN.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | Detector node. Signal charge and leakage current leave IN |
| OUT | output | Baseline about 0.25 V, positive steps up to 0.7 V into 2 pF |
| TEST | input | Test charge through CINJ of 20 fF (a falling step of 0.5 V gives 10 fC) |
| IBIAS | input | 5 µA drawn out of the pin by your NMOS mirror. The pin is opened in power-down |
| EN | input | High for active, low for power-down and an asynchronous reset of the sequencer |
| CLK | input | 20 MHz wake-up clock. It may run in power-down and may stop once READY is high |
| READY | output | High once the baseline has settled |
| TRIM[3:0] | input | Fine decay trim, one rhigh unit a step |
| RANGE[1:0] | input | Coarse decay range, 16 units a step |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Detector | 0.5 to 4 pF, leakage up to 100 pA out of IN |
| Load on OUT | 2 pF |
| IBIAS | 5 µA out of the pin, from an NMOS mirror that may stay on in power-down |
| CLK | 20 MHz while EN is high and READY is low |
| Supply ripple | well under 1 mV in the shaper's band, because each mV of supply step puts 93 to 144 electrons onto IN through the bypass gates' drives |

## Operation

Raise EN to wake the macro. The bias starts at once, and the sequencer counts CLK edges. It holds FAST high for 24 cycles and RST for 26 cycles, and raises READY after 36 cycles (1.8 µs at 20 MHz). While FAST is high the bias filters are bypassed and the NMOS half of every bypass gate of the ladder is closed, so that a power-down of any length restarts the same window. Once READY is high the sequencer's clock is gated off, and you may stop CLK. Lower EN to power the macro down. The keeper then holds VREF, OUT and, through the reset switch, IN and the ladder near 0.25 V, so the next wake-up starts from a charged line.

The feedback resistance is N = 16 + 16·RANGE + TRIM units. The decay constant depends on the sheet resistance of rhigh, so every die must be trimmed once in production. `fulrest.trim` does this with the test charge. It sets a code, drives a 1 V falling step into TEST, fits the decay of OUT from 1 to 40 µs after the step, computes the code that gives 10 µs from the ladder's expression, and corrects the code from each new measurement until a code comes round again. Each range is corrected by its own measurement, because the expression is first order in the line's capacitance and reads about 5 % low in RANGE 2 and up to 20 % low at the top code. A die needs three measurements in most cases and never more than six. If no code reaches 10 µs, the procedure refuses the die. The trim bench then prints a decay of 0 µs, which fails decay_trimmed, and names the nearer end of the range in a note.

## Performance

The figures below are the worst over the corners that each row names, from `signoff run signoff/fulrest.toml` as `.ci/run` ran it on a clean clone of commit 4cbe1d4 on 2026-12-24 (verdict SIGNOFF PASS, 14 min 50 s on 8 cores). The feedback network was simulated as extracted from its layout (capacitance only), the amplifier and the bias network from their schematics with estimated wire loads, and in the pulse, wake, pd and power benches the sequencer as synthesised onto the kit's standard cells. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), with the resistor and capacitor corners that follow the transistors.

| Row | Limit | Figure (corner) | Source |
|---|---|---|---|
| decay_trimmed, after the trim procedure at 27 C | 9.7 to 10.3 µs | 10.163 µs (ss_hot, 1.08 V), 9.883 µs at least | extracted ladder |
| decay_trimmed_mismatch, 8 samples at tt | 9.7 to 10.3 µs | 9.937 µs (sample 1), 9.961 µs at most | extracted ladder |
| enc, CR-RC 1 µs, 4 pF | 450 e- | 440.8 e- (ss_hot) | `.noise` on the extracted ladder |
| inl over a 0.7 V step | 1 % | 0.010 % (ss_cold) | extracted ladder |
| rise, 10 to 90 % | 200 ns | 154.9 ns (ss_hot) | extracted ladder |
| wake, EN to within 5 mV of final | 2 µs | 1.158 µs (ff_cold) | extracted ladder |
| pd_current, CLK running | 3 µA | 2.22 µA (ff_hot) | extracted ladder |
| active_power | 0.8 mW | 0.594 mW (tt) | extracted ladder |
| function_typ, charge gain | 0.95 to 1.05 mV/fC | 0.997 mV/fC (tt) | extracted ladder |
| function, charge gain | 0.85 to 1.15 mV/fC | 1.104 mV/fC (ff_cold), 0.907 mV/fC at least | extracted ladder |
| stability, 0.5 to 4 pF | at least 50° | 70.4° (ff_hot, 4 pF) | extracted ladder |
| startup, baseline after wake-up | 0.1 to 0.5 V | 0.245 V (ff_cold), 0.263 V at most | extracted ladder |
| model_decay, model against transistors | 3 % | 0.049 % (ff_cold) | model and extracted ladder |
| logic_checks | at least 20 | 39 | RTL in Icarus |
| logic_failures | 0 | 0 | RTL in Icarus |
| logic_reset_unknown | 0 | 0 | RTL in Icarus |
| flow_setup_slack, 5 % derate | at least 0 ns | 38.62 ns | stock flow, slow and fast Liberty |
| flow_hold_slack, 5 % derate | at least 0 ns | 0.107 ns | stock flow, slow and fast Liberty |
| flow_route_violations | 0 | 0 | stock flow |
| decay_large_pulse, after 0.7 V against the test pulse | within 1 % | 0.52 % (ss_cold) | extracted ladder |
| input_current into IN, bottom, nominal and top codes | ±0.15 nA | +0.055 nA (ff_hot), −0.050 nA at least | extracted ladder |
| input_current_mismatch, 8 samples at ff_hot and ff_cold, three codes | ±0.15 nA | −0.113 nA (ff_cold, sample 1), +0.107 nA at most | extracted ladder |
| rise_cold, 10 to 90 % | 200 ns | 142.1 ns (ss_cold) | extracted ladder |
| vref_at_fast, VREF error at every fall of FAST | ±1 mV | +0.222 mV (ff_cold) | extracted ladder |
| wake_mismatch, 8 samples at ff_cold, top code | 2 µs | 1.210 µs (sample 1) | extracted ladder |
| model_trim, production trim on the model | 9.7 to 10.3 µs | 9.854 µs (ss_hot), 10.072 µs at most | model |
| ladder_noise, against the closed form (stretch) | 15 % | 1.67 % (tt) | extracted ladder |
| enc_stretch (stretch) | 350 e- | 440.8 e- (ss_hot), missed | `.noise` on the extracted ladder |

The rows from decay_large_pulse to model_trim are the project's own. The untrimmed decay constant spans 6.58 to 13.82 µs over the corners at 27 C, and the trimmed one drifts by −13.9 % to +7.2 % from 27 C to the corners' temperatures. You should trim at the temperature at which you will run, or expect that drift.

When READY rises, OUT is still 0.3 to 4.4 mV from its final value in the same run (wake bench of the same run, largest at the top code at ss_cold). Most of that is the offset of the detector's leakage and the macro's own current across Rf, which the reset clears and which returns with the decay constant. The charges that FAST and RST release into IN are 1.0 to 1.6 fC and 0.5 to 1.0 fC.

### Rows not met

| Row | Best figure | Reason |
|---|---|---|
| enc_stretch, 350 e- | 440.8 e- at ss_hot | The ladder alone gives 300.7 e- and the input pair 244.7 e-, so the goal needs less series noise than the input pair gives within the power limit |
| ENC budget of about 425 e- (the architecture's, not a row) | 440.8 e- at ss_hot | The folding sinks give 116.3 e-, the bypass gates and IN 80.1 e-, the filtered bias lines 70.0 e- and the mirror 67.7 e-. Twice the bias-line capacitance halved those lines' noise but broke the wake-up at ss_cold |

## Curves

The curves below come from runs on the sources of commit 4cbe1d4 on 2026-12-24, the commit of the sign-off run above.

### Charge response

![Charge response at tt](response_tt.png)

OUT after a 1 V falling step into TEST (20 fC) at tt and the nominal code, with the fitted decay. From `make datasheet-runs` (`signoff sim signoff/fulrest.toml decay --corner tt`), extracted ladder.

### Noise

![Ladder noise and ENC breakdown at ss_hot](noise_ss_hot.png)

On the left, the current noise of the extracted ladder at IN against the closed form of a uniform RC line, from `signoff sim signoff/fulrest.toml ladder --corner ss_hot` (1.62 % worst error from 1 kHz to 1 MHz). The ladder is white below 1/(πRC) and rises above it. On the right, the ENC of each device group at ss_hot at the trimmed code (RANGE 0 TRIM 13), from `make model-noise` (`signoff sim records/model.toml noise --corner ss_hot`), which runs the enc bench's computation on the extracted ladder and adds 34.0 e- of shot noise from the detector's leakage.

### Wake-up

![Wake-up from EN at ff_hot](wake_ff_hot.png)

EN rises at 0.5 µs after a long power-down, and again at 12.25 µs after 50 ns of power-down at the peak of a 0.7 V pulse, here at ff_hot and the nominal code. From `signoff sim signoff/fulrest.toml wake --corner ff_hot`, extracted ladder, sequencer on the kit's standard cells. The wake-up takes 0.540 µs from a long power-down and 0.814 µs after the short one. The slowest wake-up of the sign-off run is 1.158 µs, at ff_cold and the top code.

### Decay constant against the code

![Decay constant against the code at tt](tau_code.png)

The decay constant of the model at every code at tt, with the ladder's first-order expression from the same parameters. The two agree up to 47 units. Above that the model rises faster than the expression, because the line's own delay adds to the decay once the line is long. From `make trim-mismatch`.

### Trim over mismatch

![Decay constant before and after trim over 200 model dies](tau_mismatch.png)

The trim procedure on 200 dies of the model at tt (seed 20261223). Each die draws the kit's statistical spread of sheet resistance (8.33 %) and MIM capacitance (3.3 %), applied to every unit and to Cf, and the local mismatch of every section of the ladder (5 %·µm over the square root of the unit's area, about 0.85 % a unit). The kit gives no mismatch for the line's own capacitance, so it follows the global draw only. From `make trim-mismatch` (`signoff sim records/model.toml mismatch --corner tt`). The record is in [model_records.md](model_records.md).

### Pile-up

![Pile-up error against the spacing of two pulses at tt](pileup.png)

The amplitude of a second pulse against that of a lone pulse, read 0.3 µs after each, on the model at tt. A 100 fC pulse is unaffected. A second 0.7 V step within about 12 µs drives OUT into the supply, so you should keep the sum of the decaying pulses below 0.75 V above the baseline, or reject such events. The crosses are the same pairs on the transistors, at 5 and 10 µs. From `make pileup` (`signoff sim records/model.toml pileup --corner tt`).

### Layout

![Layout of the feedback network](fulrest_fbnet_layout.png)

The feedback network, 122.2 µm × 106.7 µm, drawn by `layout/fulrest_fbnet.py` from the kit's PCells. The 79 rhigh units stand side by side with two dummy strips at each end, the bypass gates sit under the start of their sections, and Cf, CINJ and the reset switch sit beside the IN end. The amplifier, the bias network and the sequencer are not drawn yet.

## Behavioural model

`model/fulrest.va` is a Verilog-A model of the analog channel for OpenVAF, with the pins IN, OUT, TEST, RST and VSS. `make model` compiles it to `build/model/fulrest.osdi`. Load it with `pre_osdi` in your deck's control section, and set its code with `code_range` and `code_trim`. It contains these parts:

| Part | Parameters |
|---|---|
| Ladder | 79 units of `r_unit` with `c_unit` to VSS split between their ends and a 4kT/R noise source each, in sections in their real order, each with its own deviation (`dr1` to `dr11`, `dc1` to `dc11`) |
| Bypass gates | An on-resistance (`r_range1`, `r_range0`, `r_trim3` to `r_trim0`) and a capacitance (`c_range1`, `c_range0`, `c_trim`) for each group |
| Capacitors and reset | `cf`, `cinj`, and the reset switch as a conductance of 1/`r_reset` that RST turns on |
| Amplifier | DC gain `a0`, gain-bandwidth `gbw`, `vref`, `offset`, output range `out_low` to `out_high`, input capacitance `c_in`, input noise `en_white` and `en_flicker` |
| Detector | Leakage `i_leak` out of IN with its shot noise |

The model bench (`python3 -m fulrest.bench model`) takes every parameter from the block benches at the same corner and compares the model's decay constant with the transistors' at the nominal code. The ladder's resistances come from the extracted network's admittance at 1 Hz at eight codes, and its capacitances from a fit of that admittance from 1 to 100 kHz. The amplifier's gain, bandwidth, offset and input noise come from the channel at the nominal code with its loop opened at AC between IN and INM, and its output range from the open loop. The parameters at tt are listed in [model_records.md](model_records.md).

The model's ENC at ss_hot is 434.8 e- against 440.8 e- from `.noise` on the transistors and the extracted ladder at the same code, from one run of `make model-noise` on commit 4cbe1d4. The model's input noise is fitted at 100 kHz and 1 MHz, so it leaves out the bias filters' noise below 10 kHz.
