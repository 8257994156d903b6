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
| EN | input | High for active, low for power-down and an asynchronous reset of the sequencer. Hold EN low until VDD is within its range, because the sequencer has no power-on reset |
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

The feedback resistance is N = 16 + 16·RANGE + TRIM units. The decay constant is the time constant of OUT's exponential tail, which a pole-zero network after the macro must cancel. The first microseconds after a charge fall more slowly, because the ladder's own capacitance must charge before the line's current reaches IN, and the more so at the long codes. The time from the peak to 1/e of the peak is therefore longer than the decay constant. The decay constant depends on the sheet resistance of rhigh, so every die must be trimmed once in production. `fulrest.trim` does this with the test charge. It sets a code, drives a 1 V falling step into TEST, takes OUT's level over the microsecond before the step as the baseline, fits one exponential to OUT from 6 to 40 µs after the step, computes the code that gives 10 µs from the ladder's expression, and corrects the code from each new measurement until a code comes round again. Each range is corrected by its own measurement, because the expression is first order in the line's capacitance. On the model at tt it reads 0.3 to 1.6 % high in RANGE 0 and 1 and 3.1 to 4.4 % high in RANGE 2 and 3. A die needs two or three measurements in most cases and never more than six. If no code reaches 10 µs, the procedure refuses the die. The trim bench then prints a decay of 0 µs, which fails decay_trimmed, and names the nearer end of the range in a note.

## Performance

The figures below are the worst over the corners that each row names, from `signoff run signoff/fulrest.toml -j 8` on commit 230bdec on 2026-12-24 (verdict SIGNOFF OPEN, 18 min 49 s on 8 cores; the two rows missed are the project's own and stand in `signoff/pending`). The decay measurement changed after that run, with the circuit unchanged. The rows decay_trimmed, decay_trimmed_mismatch, decay_tail, enc, model_decay, decay_large_pulse, model_trim, enc_corners, enc_mismatch and enc_stretch, and the untrimmed decay and its drift, therefore come from `signoff sim signoff/fulrest.toml trim drift enc decay model model_trim -j 8` on commit 1ac26e9. The feedback network was simulated as extracted from its layout (capacitance only), the amplifier and the bias network from their schematics with estimated wire loads (150 fF on INM), and in the pulse, wake, pd and power benches the sequencer as synthesised onto the kit's standard cells. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), with the resistor and capacitor corners that follow the transistors.

| Row | Limit | Figure (corner) | Source |
|---|---|---|---|
| decay_trimmed, after the trim procedure at 27 C | 9.7 to 10.3 µs | 10.155 µs (ss_hot, 1.08 V), 9.973 µs at least | extracted ladder |
| decay_trimmed_mismatch, 8 samples at tt | 9.7 to 10.3 µs | 10.123 µs (sample 4), 9.879 µs at least | extracted ladder |
| enc, CR-RC 1 µs, 4 pF | 450 e- | 425.3 e- (ss_hot) | `.noise` on the extracted ladder |
| inl over a 0.7 V step, each charge a 21 ns current pulse (1 ns edges), nominal code | 1 % | 0.015 % (ss_cold) | extracted ladder |
| rise, 10 to 90 % | 200 ns | 147.0 ns (ss_hot) | extracted ladder |
| wake, EN to within 5 mV of final | 2 µs | 0.955 µs (ss_hot) | extracted ladder |
| pd_current, CLK running | 3 µA | 2.66 µA (ff_hot) | extracted ladder |
| active_power | 0.8 mW | 0.724 mW (tt) | extracted ladder |
| function_typ, charge gain | 0.95 to 1.05 mV/fC | 0.996 mV/fC (tt) | extracted ladder |
| function, charge gain | 0.85 to 1.15 mV/fC | 1.105 mV/fC (ff_cold), 0.906 mV/fC at least | extracted ladder |
| stability, 0.5 to 4 pF | at least 50° | 60.9° (ff_hot, 4 pF) | extracted ladder |
| startup, baseline after wake-up | 0.1 to 0.5 V | 0.244 V (ff_cold), 0.260 V at most | extracted ladder |
| model_decay, model against transistors | 3 % | 0.67 % (ff_hot) | model and extracted ladder |
| logic_checks | at least 20 | 39 | RTL in Icarus |
| logic_failures | 0 | 0 | RTL in Icarus |
| logic_reset_unknown | 0 | 0 | RTL in Icarus |
| flow_setup_slack, 5 % derate | at least 0 ns | 38.62 ns | stock flow, slow and fast Liberty |
| flow_hold_slack, 5 % derate | at least 0 ns | 0.107 ns | stock flow, slow and fast Liberty |
| flow_route_violations | 0 | 0 | stock flow |
| decay_large_pulse, after 0.7 V against the test pulse | within 1 % | 0.301 % (ss_cold) | extracted ladder |
| decay_tail, time constant of OUT's tail 8 to 40 µs after the test charge at the trimmed code, 27 C | 9.7 to 10.3 µs | 10.154 µs (ss_hot, 1.08 V), 9.963 µs at least | extracted ladder |
| input_current into IN, bottom, nominal and top codes | ±0.15 nA | −0.029 nA (ff_cold), +0.012 nA at most | extracted ladder |
| input_current_mismatch, 8 samples at ff_hot and ff_cold, three codes | ±0.15 nA | +0.069 nA (ff_hot, sample 4), −0.067 nA at least | extracted ladder |
| rise_cold, 10 to 90 % | 200 ns | 130.8 ns (ss_cold) | extracted ladder |
| vref_at_fast, VREF error at every fall of FAST | ±1 mV | −0.826 mV (ss_hot), +0.559 mV at most | extracted ladder |
| wake_mismatch, 8 samples at ff_cold, top code | 2 µs | 0.478 µs (sample 2) | extracted ladder |
| model_trim, production trim on the model | 9.7 to 10.3 µs | 10.068 µs (ss_cold), 9.988 µs at least | model |
| enc_corners, CR-RC 1 µs, 4 pF, trimmed code | 450 e- | 425.7 e- (ff_hot), 344.4 e- at least | `.noise` on the extracted ladder |
| enc_mismatch, 8 samples at ss_hot, each at its own code | 450 e- | 429.1 e- (sample 7), 427.4 e- at least | `.noise` on the extracted ladder |
| headroom, smallest vds − vdsat of the amplifier's signal path | at least 30 mV | 2.2 mV (ff_hot, XM8), missed | extracted ladder |
| classab_iq, output quiescent current within 35 % of 50.7 µA at tt | 33.0 to 68.5 µA | 71.6 µA (ff_hot), 32.4 µA (ss_cold), missed | extracted ladder |
| canceller_error, drive's error on Cf from RST's fall to 2 µs | ±0.3 mV | −0.026 mV (ff_cold), +0.022 mV at most | extracted ladder |
| canceller_margin, loop after FAST falls | at least 60° | 64.0° (ff_hot) | extracted ladder |
| ladder_noise, against the closed form at the top code (stretch) | 15 % | 1.67 % (tt) | extracted ladder |
| enc_stretch (stretch) | 350 e- | 425.3 e- (ss_hot), missed | `.noise` on the extracted ladder |

The rows from decay_large_pulse to canceller_margin are the project's own. A detector charge faster than the inl row's 21 ns pulse swings IN further before the loop answers, and can give a larger INL. The untrimmed decay constant spans 6.54 to 13.62 µs over the corners at 27 C, and the trimmed one drifts by −12.8 % to +6.4 % from 27 C to the corners' temperatures. You should trim at the temperature at which you will run, or expect that drift.

The supply current is 605.6 µA at tt and 668.5 µA at ff_hot, where the supply power is 0.882 mW (op bench of the same run). That is not a row: the active_power row judges tt.

When READY rises, OUT is still 0.1 to 3.3 mV from its final value in the same run (wake bench of the same run, largest at the top code at ss_cold). Most of that is the offset of the detector's leakage and the macro's own current across Rf, which the reset clears and which returns with the decay constant.

### Rows not met

| Row | Best figure | Reason |
|---|---|---|
| enc_stretch, 350 e- | 425.3 e- at ss_hot | The ladder alone gives 300.8 e- and the input pair 248.5 e-, so the goal needs less series noise than the input pair gives within the power limit |
| headroom, 30 mV | 2.2 mV at ff_hot (XM8), 6.0 mV at ss_cold (XM16), 7.9 mV at ss_hot (XM10) | The output pair's thresholds move by about 295 mV from ss_cold to ff_hot, which leaves too little of 1.08 V for six margins of 30 mV in this output stage; three attempts are in the design failures' record |
| classab_iq, 33.0 to 68.5 µA | 32.4 µA at ss_cold, 71.6 µA at ff_hot | The stack currents move by −18 % and +15 % with their copies' drain voltages; recorded with the headroom's attempts |

## Curves

The curves below come from runs on the sources of commit 230bdec on 2026-12-24, the commit of the sign-off run above, except the charge response, the decay constant against the code and the trim over mismatch, which come from runs on commit 1ac26e9 with the decay measurement of today.

### Charge response

![Charge response at tt](response_tt.png)

OUT after a 1 V falling step into TEST (20 fC) at tt and the nominal code, with the tail fitted from 6 to 40 µs after the step and drawn back to the step. From `signoff sim signoff/fulrest.toml decay --corner tt` on commit 1ac26e9 (part of `make datasheet-runs`), extracted ladder.

### Noise

![Ladder noise and ENC breakdown at ss_hot](noise_ss_hot.png)

On the left, the current noise of the extracted ladder at IN against the closed form of a uniform RC line, from `signoff sim signoff/fulrest.toml ladder --corner ss_hot` at the top code, where every unit is in circuit and the line is uniform (1.62 % worst error from 1 kHz to 1 MHz). At lower codes the bypassed sections make the line non-uniform, and the error exceeds the 15 % stretch goal. The ladder is white below 1/(πRC) and rises above it. On the right, the ENC of each device group at ss_hot at the trimmed code (RANGE 0 TRIM 13), from `make model-noise` (`signoff sim records/model.toml noise --corner ss_hot`), which runs the enc bench's computation on the extracted ladder and adds 34.0 e- of shot noise from the detector's leakage.

### Wake-up

![Wake-up from EN at ff_hot](wake_ff_hot.png)

EN rises at 0.5 µs after a long power-down, and again at 12.25 µs after 50 ns of power-down at the peak of a 0.7 V pulse, here at ff_hot and the nominal code. From `signoff sim signoff/fulrest.toml wake --corner ff_hot`, extracted ladder, sequencer on the kit's standard cells. The wake-up takes 0.586 µs from a long power-down and 0.478 µs after the short one. The slowest wake-up of the sign-off run is 0.955 µs, at ss_hot and the nominal code.

### Decay constant against the code

![Decay constant against the code at tt](tau_code.png)

The decay constant of the model at every code at tt, as the trim measures it, with the ladder's first-order expression from the same parameters. The expression reads 0.3 to 0.8 % high in RANGE 0, 1.3 to 1.5 % in RANGE 1, 3.8 to 4.4 % in RANGE 2 and 3.1 to 3.5 % in RANGE 3. Both fall from 47 to 48 units, where the bypassed RANGE0 and TRIM sections leave their capacitance two thirds along the line. From `make trim-mismatch` on commit 1ac26e9.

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

The model's ENC at ss_hot is 426.2 e- against 425.3 e- from `.noise` on the transistors and the extracted ladder at the same code, from one run of `make model-noise` on commit 230bdec. The model's input noise is fitted at 100 kHz and 1 MHz, so it leaves out the bias filters' noise below 10 kHz.
