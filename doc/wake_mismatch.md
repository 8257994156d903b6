# Wake-up over mismatch

The short wake bench (`benches/wake_short.sp`) judges each mismatch sample against its own final value. It first solves the operating point of the analog blocks with the channel active and out of reset, which is the DC state that the die settles to. It then sets `active=0`, resets, and runs a transient of 5.2 µs from a long power-down at the top code (RANGE 3 TRIM 15), whose ladder is the slowest to settle. Both analyses run in one ngspice session, so they use the same mismatch sample. The bench leaves out the sequencer and drives PD_N, FAST and RST through 1 kΩ with 1 ns edges on the sequencer's timing, so a sample takes about 5 s.

| Event | Time after PD_N rises |
|---|---|
| FAST falls | 24 cycles (1.2 µs) |
| RST falls | 26 cycles (1.3 µs) |
| READY would rise | 36 cycles (1.8 µs) |

The whole-circuit wake bench gives the same edges to within 1 ns at tt, ss_hot and ss_cold (FAST 1.201 µs and READY 1.801 µs after EN). At ff_hot the sequencer took one cycle less (FAST at 1.151 µs and READY at 1.751 µs), because EN rises on a clock edge in that bench and the synchroniser caught the edge. The short bench keeps the later count, which starts the loop at the latest. It prints these figures:

| Figure | Meaning |
|---|---|
| wake_us | Last time that OUT is more than 5 mV from the die's final value, from PD_N. It reads 5.0 µs when OUT is still outside at the end |
| vref_err_mv | VREF when FAST falls, against the die's final VREF |
| out_ready_mv | OUT 36 cycles after PD_N, against the die's final value |
| out_window_mv | OUT 4 µs after PD_N, against the die's final value |
| end_err_mv | OUT at the end of the transient, against the die's final value |

The transient must show OUT for 4 µs after PD_N. If you shorten it below that, the measure at 4 µs fails and signoff voids the run, so every row on it fails. The wake bench does the same for its two windows.

The project row wake_mismatch runs the bench over 8 fixed-seed samples at ff_cold in CI. You can run both fast corners outside CI with `make wake-mismatch`, which uses `records/wake_mismatch.toml` (`signoff sim records/wake_mismatch.toml wake_short --corner ff_hot,ff_cold --samples 8`).

## Results

These figures come from `make wake-mismatch JOBS=2` on 2026-12-24 (48 s for 16 samples), on the circuit with the repaired bypass gates, canceller and VREF generator. The feedback network was extracted from its layout, and the amplifier and bias network were simulated from their schematics with the kit's mismatch models. Every die wakes within 1.21 µs, and VREF is within 0.37 mV of each die's final value when FAST falls.

| Sample | ff_hot wake_us | ff_hot out_ready_mv | ff_hot end_err_mv | ff_hot vref_err_mv | ff_cold wake_us | ff_cold out_ready_mv | ff_cold end_err_mv | ff_cold vref_err_mv |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.534 | −0.75 | +1.30 | −0.15 | 1.210 | −3.14 | −3.25 | +0.25 |
| 2 | 0.534 | +0.35 | +2.45 | −0.04 | 1.207 | −1.90 | −1.96 | +0.37 |
| 3 | 0.538 | −0.03 | +2.25 | +0.02 | 1.206 | −2.09 | −2.32 | +0.30 |
| 4 | 0.547 | −0.47 | +3.63 | −0.02 | 1.207 | −2.80 | −2.46 | +0.27 |
| 5 | 0.534 | +0.14 | +3.71 | −0.09 | 1.207 | −2.03 | −2.01 | +0.19 |
| 6 | 0.553 | −0.21 | +3.45 | −0.09 | 1.207 | −2.47 | −2.40 | +0.19 |
| 7 | 0.545 | +0.43 | +1.72 | −0.20 | 0.459 | −1.40 | −1.63 | +0.13 |
| 8 | 0.540 | +0.01 | +1.37 | −0.14 | 1.207 | −2.02 | −2.27 | +0.20 |

At ff_cold every die but one comes within 5 mV at 1.21 µs and stays 1.4 to 3.2 mV below its final value, which it then approaches with the top code's Rf·Cf. At ff_hot the dies come within 5 mV at 0.53 to 0.55 µs, and OUT then rises to 1.3 to 3.7 mV above the final value by the end of the run. In a rerun of sample 4 with the canceller's nodes saved, the cancelling gates rose from 5 mV to 188 mV within 1.3 µs of FAST's fall and then fell slowly (170 mV at 5 µs), while the replica gate sank 1.7 mV below GEN. The copies therefore draw more than the input gate current for several µs after the wake-up, and that excess lifts OUT. The rise stays inside 5 mV in every die here, and the full wake bench follows it to 10 µs after each enable at ff_hot without mismatch. Before the repairs, 7 of 8 dies missed at ff_cold and 1 of 8 at ff_hot, because the net current into IN over mismatch reached −0.33 nA.
