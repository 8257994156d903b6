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

Figures from `signoff run signoff/fulrest.toml` as `.ci/run` ran it on a clean clone on 2026-12-23 (verdict SIGNOFF OPEN), on the schematic: the transistor netlists of the three analog blocks with estimated wire loads and, in the pulse, wake, pd and power benches, the sequencer synthesised onto the kit's standard cells. No block was drawn at the time, and that run has not been repeated since the feedback network was drawn (see Layout). Each row is run at the corners the specification gives it; the figure is the worst over them, with its corner. `signoff/pending` lists every row not met.

| Row (bench) | Limit | Figure (corner) |
|---|---|---|
| function_typ: charge gain after wake-up (pulse) | 0.95 to 1.05 mV/fC at tt | 0.997 mV/fC (tt); decay 9.60 µs at the untrimmed nominal code, READY 1.80 µs after EN |
| function: charge gain, every corner (pulse) | 0.85 to 1.15 mV/fC | 0.904 mV/fC (ss_hot), 1.058 mV/fC at most |
| wake: EN to baseline within 5 mV (wake) | 2 µs | 49.75 µs (ff_hot), missed; 1.05 µs at tt |
| startup: baseline after wake-up (wake) | 0.1 to 0.5 V | 0.226 V (ff_hot) |
| stability: loop phase margin, detector 0.5 to 4 pF (stab) | at least 50° | 54.9° (ff_hot, 4 pF) |
| rise: 10 to 90 % of OUT (rise) | 200 ns | 146.5 ns (ss_hot) |
| inl: over the 0.7 V output range (inl) | 1 % | 0.012 % (ss_cold) |
| enc: CR-RC 1 µs, 4 pF detector, trimmed code (enc) | 450 e- | 440.6 e- (ss_hot) |
| enc_stretch (enc) | 350 e- | 440.6 e- (ss_hot), missed |
| decay_trimmed: after the trim procedure (trim) | 9.7 to 10.3 µs | 10.06 µs (ff_hot, 1.08 V) |
| decay_trimmed_mismatch: 8 mismatch samples (trim) | 9.7 to 10.3 µs | 10.11 µs (tt, sample 2) |
| decay_large_pulse: after 0.7 V against the trim pulse (decay) | within 1 % | 0.33 % (ss_cold) |
| ladder_noise: ladder against the closed form (ladder) | 15 % | 5.3 % (tt) |
| pd_current: power-down, CLK running (pd) | 3 µA | 1.84 µA (ff_hot) |
| active_power (power) | 0.8 mW | 0.619 mW (tt) |

The whole sign-off took 12.5 minutes on 8 cores. `make run` runs the pulse bench (about 2 minutes) and the wake bench (about 13 minutes) at tt. The wake bench runs four wake-ups of the sequencer on transistors, at about 2 s of CPU a clock cycle, and takes far longer than the two minutes a bench should take.

## ENC by device group

The enc bench prints the ENC of each device group ahead of `enc_e`. The `.noise` run keeps the output spectrum of every noise source, and each source is shaped and divided by the same charge peak as the total, so the sources add in power. A device falls into the first group in `fulrest/enc.py` whose pattern matches its instance path, and into the last group if none does, so a device added later is still counted. The bench fails when the sources add up to more than 1 % away from the summed output noise, or when no rhigh or rppd source is among them. The detector's leakage shot noise is printed on its own line and added to the circuit's ENC in power.

The figures below come from `signoff sim signoff/fulrest.toml enc` at tt and ss_hot on the schematic, at the code the trim procedure chose (RANGE 1 TRIM 9 at tt, RANGE 0 TRIM 13 at ss_hot). The runs took 11 s at tt and 15 s at ss_hot. The Results table above was run before the latest change to the feedback network's bypass gates, and its ss_hot figure (440.6 e-) differs from the 439.9 e- here.

| Group | Devices | tt (e-) | ss_hot (e-) |
|---|---|---|---|
| feedback ladder | rhigh units of fulrest_fbnet | 264.7 | 305.0 |
| input pair | XM1, XM2 | 208.7 | 249.9 |
| tail | XMTAIL | 34.5 | 40.9 |
| folding sinks | XM5, XM6 | 95.6 | 118.9 |
| PMOS mirror and cascodes | XM7 to XM12, XRT1, XRT2 | 63.2 | 80.9 |
| filtered bias lines | filter resistors and capacitors, bypasses, kick switches, XMBP, XMBN, cascode bias | 69.3 | 65.5 |
| bypass gates, reset and IN | MOS devices of fulrest_fbnet | 22.8 | 72.2 |
| VREF generator and filter | XRGEN, XMPGEN, XMGEN, XRF1 to XRF45, XCF1 to XCF4, XMBYN, XMBYP, keeper | 45.3 | 44.6 |
| bias mirrors | mirrors and input switch of fulrest_bias | 40.4 | 41.2 |
| host bias mirror | the fixture's mirror that draws IBIAS | 33.6 | 32.4 |
| output stage | output devices, class-AB control and stacks, compensation | 10.4 | 16.3 |
| the rest | power-down clamps, timers, inverters, fixture resistors | 1.4 | 1.9 |
| circuit, from the sources | | 371.7 | 438.6 |
| circuit, from the summed output noise | | 371.7 | 438.6 |
| detector leakage shot noise | | 34.0 | 34.0 |
| enc_e | | 373.3 | 439.9 |

## Blocks

| Block | Source | Contents |
|---|---|---|
| fulrest_ota | `netlist/fulrest_ota.spice` | Folded-cascode amplifier with a wide PMOS input pair and a class-AB rail-to-rail output |
| fulrest_bias | `netlist/fulrest_bias.spice` | Bias mirrors from IBIAS with its series switch, VREF generator, RF-CF filter with the FAST bypass, keeper |
| fulrest_fbnet | `netlist/fulrest_fbnet.spice` | Cf, CINJ, unit rhigh ladder with transmission-gate bypasses, reset T-switch, switch drivers |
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
| EN | input | High for active, low for power-down and an asynchronous reset of the sequencer |
| CLK | input | 20 MHz wake-up clock. It may run in power-down and may stop once READY is high |
| READY | output | High once the baseline has settled |
| TRIM[3:0] | input | Fine decay trim, one rhigh unit a step, code 8 nominal |
| RANGE[1:0] | input | Coarse decay range, 16 units a step, code 1 nominal |

The feedback resistance is N = 16 + 16·RANGE + TRIM units of about 266 kΩ. The decay constant is set in production by `fulrest.trim`, which injects a test charge through TEST, fits the decay, computes the code from the ladder's expression and measures once more to correct it.

## Layout

The feedback network is the only block drawn so far. `layout/fulrest_fbnet.py` draws it from the kit's PCells and standard cells, and takes every device and size from `netlist/fulrest_fbnet.spice`, so a size change in the schematic needs no change of the script. Draw it into `build/layout/fulrest_fbnet.gds` with:

```
make layout
```

![Layout of the feedback network](doc/fulrest_fbnet_layout.png)

The 79 rhigh units stand side by side as straight strips, with two dummy strips at each end tied to VSS, and Metal1 jumpers join them in ladder order. Each bypass gate sits under the start of its section, and the gates of the three trim sections follow one another under the fixed units. The reset T-switch, Cf and CINJ sit beside the IN end. The drivers are abutted kit cells in one row at the lower left. Source and drain nets run on Metal2 bars above the transistor row, and gate nets on Metal3 tracks below it. `make layout-plot` regenerates the picture.

Check the block alone with `signoff run signoff/fulrest_fbnet.toml`, which runs the kit's DRC deck, LVS, capacitance extraction, the ladder noise row on the extracted netlist and the planted layout fault. `signoff extract signoff/fulrest_fbnet.toml fulrest_fbnet` takes a few seconds and is the quick check of LVS. `signoff/fulrest.toml` names the layout, so every bench of the whole circuit simulates the extracted feedback network, while the amplifier and the bias network are still simulated from their schematics. The schematic of the feedback network therefore carries no wire-load estimates.

| Figure | Value |
|---|---|
| Size | 119.8 µm × 112.2 µm (13,438 µm²) |
| DRC, kit deck | 0 errors |
| LVS | matched |
| Wiring capacitance of IN, OUT and MID | 10.9 fF, 24.0 fF and 1.6 fF to all other nets |
| IN to OUT, beside Cf | 2.3 fF |
| Ladder noise against the closed form at tt | 4.71 % extracted, 1.75 % on the schematic (at most 15 %) |

## Wake-up

EN high starts the bias at once. The sequencer counts 20 MHz clock edges after EN rises, opens the VREF filter bypass (FAST) after about 1.0 µs, releases the reset switch (RST) after about 1.2 µs and raises READY after about 1.8 µs. Its clock then stops at the kit's latch-based clock gate. In power-down a keeper holds VREF, OUT and, through the closed reset switch, IN and the whole ladder near 0.25 V, so no RC line has to charge at wake-up.

## Using the repository

You need ngspice 45, Yosys (with read_slang), KLayout 0.30, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. `make` synthesises the sequencer and writes its transistor netlist to `build/seq/`.

Run the whole circuit at the typical corner, which prints its gain, decay constant and wake-up time:

```
make run
```

Run the tests of the product code:

```
make test
```

`.ci/run` builds everything, including the layout, runs the tests, signs off the feedback network alone and then runs `signoff run signoff/fulrest.toml` over every corner, then prints `signoff/pending`, the list of rows not met yet and parts not built yet. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

- `doc/design_review.rst` holds the findings of the design review of the plan, with their fixes and the runs that cover them.
- `doc/failures.md` holds the design failures met so far, with their causes and fixes.
