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

These figures come from `make wake-mismatch JOBS=1` (87 s for 16 samples). The feedback network was extracted from its layout, and the amplifier and bias network were simulated from their schematics with the kit's mismatch models. The wake row missed at both corners, and vref_at_fast was met.

| Sample | ff_hot wake_us | ff_hot out_ready_mv | ff_hot end_err_mv | ff_hot vref_err_mv | ff_cold wake_us | ff_cold out_ready_mv | ff_cold end_err_mv | ff_cold vref_err_mv |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.279 | −1.53 | −0.81 | 0.00 | 5.0 (fail) | −5.90 | −7.07 | +0.28 |
| 2 | 1.277 | +0.33 | +1.97 | −0.19 | 3.488 (fail) | −5.17 | −4.39 | +0.07 |
| 3 | 0.632 | −4.96 | −3.04 | +0.37 | 5.0 (fail) | −10.17 | −11.23 | +0.65 |
| 4 | 0.616 | −4.02 | −2.47 | −0.42 | 5.0 (fail) | −8.91 | −9.94 | −0.24 |
| 5 | 1.279 | +0.25 | +2.37 | −0.09 | 1.236 | −4.52 | −3.82 | +0.01 |
| 6 | 5.0 (fail) | −5.14 | −5.34 | −0.39 | 5.0 (fail) | −9.78 | −11.52 | −0.22 |
| 7 | 1.296 | +0.05 | +1.47 | −0.12 | 5.0 (fail) | −4.77 | −5.82 | +0.12 |
| 8 | 0.634 | −4.05 | −3.13 | +0.46 | 5.0 (fail) | −9.25 | −10.65 | +0.92 |

One die of 8 misses at ff_hot and 7 of 8 at ff_cold, so ff_cold is the corner of the row. The failing dies are still 4 to 12 mV below their final value at 5 µs, and their error grows after RST falls. It then decays with the top code's Rf·Cf of about 16 µs, as a DC current into IN that the loop must carry through Rf would. That points at the net current into IN over mismatch, which the amplifier's canceller sets, but this record does not measure that current at ff_cold. The same deck of ff_cold sample 3, run by hand to 100 µs, came within 5 mV at 14.7 µs and ended 0.64 mV from its operating point, so the operating point is the value that the die settles to. The bias network is not the cause, because VREF is settled when FAST falls.

VREF is within ±0.93 mV of each die's final value when FAST falls. What is left is the mismatch of the canceller's copy on the non-inverting input times RF, because the generator settles CF to within 0.2 mV at every corner.
