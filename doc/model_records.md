# Records on the channel model

These records run on the Verilog-A model of the channel (`model/fulrest.va`), outside CI, with `records/model.toml`. Each run first takes the model's parameters from the block benches at its corner, on the amplifier and the bias network from their schematics and on the feedback network as extracted from its layout. The runs below were made on 2026-12-24 on the sources of commit 230bdec, except the trim over mismatch, which was run again on commit 1ac26e9 once the trim measured the decay's tail.

## Parameters at tt

The parameters that every run at tt printed, from `ladder_parameters` and `amplifier_parameters` in `fulrest/model.py`:

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| r_unit | 265.87 kΩ | a0 | 29498 |
| r_range1 | 3.62 kΩ | gbw | 36.4 MHz |
| r_range0 | 2.42 kΩ | vref | 0.2499 V |
| r_trim3, r_trim2, r_trim1, r_trim0 | 2.42 kΩ each | offset | −0.17 mV |
| cf | 1.0027 pF | out_low, out_high | 0.0 V, 1.2 V |
| c_unit | 8.10 fF | c_in | 2.12 pF |
| c_range1, c_range0, c_trim | 16.8, 4.6, 5.5 fF | en_white | 4.12 nV/√Hz |
| cinj | 20.42 fF | en_flicker | 1.58 µV (at 1 Hz) |
| r_reset | 42.8 kΩ | i_leak | 100 pA |

Every thin-oxide bypass gate is now the same pair of devices, so the four TRIM gates and the RANGE0 gate measure alike. The line's admittance from 1 to 100 kHz at eight codes was fitted with an rms error of 0.003 %, against 0.146 % in the record of commit b581040 with the 16 µm RANGE1 gates. The ladder measures 21.004 MΩ at the top code and 4.283 MΩ at the bottom code. The amplifier's gain, bandwidth, offset, input capacitance and noise are measured in the channel at the nominal code, with the loop opened at AC between IN and INM. The output range is that of the open loop with 50 mV of input either side of VREF, so the model reaches the rails where the transistors do.

## Pile-up

`make pileup` (`signoff sim records/model.toml pileup --corner tt`) puts a second pulse 1 to 50 µs after the first, each of 100 fC or of 700 fC (a 0.7 V step), and compares the second pulse's amplitude with a lone pulse's. Each amplitude is read 0.3 µs after its pulse, above the decaying tail of the first pulse alone. The record also runs the large pulses on the transistors at 5 and 10 µs.

| Spacing (µs) | 100 fC (%) | 0.7 V step, model (%) | 0.7 V step, transistors (%) |
|---|---|---|---|
| 1 | −0.01 | −59.49 | |
| 2 | −0.00 | −51.56 | |
| 3 | +0.00 | −43.19 | |
| 5 | +0.00 | −28.67 | −28.29 |
| 7 | +0.00 | −17.26 | |
| 10 | −0.00 | −3.36 | −4.40 |
| 15 | −0.00 | −0.00 | |
| 20 to 50 | within ±0.01 | within ±0.01 | |

A 100 fC pulse on the tail of another is reproduced within 0.006 %. A second 0.7 V step within 12 µs drives OUT into the 1.2 V supply, so its top is lost. The first run of this record, with an output clamp of 10 mV softness, gave −38.8 % at 5 µs against −28.2 % on the transistors, and the clamp was made harder (see `doc/failures.md`).

## Trim over mismatch

`make trim-mismatch` (`signoff sim records/model.toml mismatch --corner tt`) runs the production trim procedure (`fulrest.trim.trim`) on 200 dies of the model, drawn with seed 20261223. Each die draws the kit's statistical spread of the rhigh sheet resistance (8.33 %) for every unit and of the MIM area capacitance (3.3 %) for Cf and the line, and the rhigh local mismatch (5 %·µm over the square root of the area, 0.85 % for a unit of 0.42 µm × 82 µm) for each section of the ladder, scaled by the square root of its number of units. The kit gives no mismatch for the line's own capacitance, and the local mismatch of Cf (0.04 %) is left out.

| Figure | Value |
|---|---|
| Dies trimmed | 200 of 200 |
| Decay constant at the nominal code | mean 9.826 µs, sigma 8.75 % |
| Trimmed decay constant | 9.862 to 10.135 µs, mean 10.000 µs, sigma 0.717 % |
| Worst trimmed error against 10 µs | −1.39 % (limits ±3 %) |
| Codes chosen | RANGE 1 on 175 dies, RANGE 2 on 23, RANGE 0 on 2 |

Two earlier runs of this record missed. With the first model, whose capacitances came from the admittance at 100 Hz alone, the trimmed decay reached −8.97 %, because that model's line was too slow in RANGE 2 and 3. With the model fitted over 1 to 100 kHz but the earlier trim procedure, which corrected once, 17 dies ended between 9.44 and 9.63 µs (worst −5.61 %). Both faults and their fixes are in `doc/failures.md`.

## ENC at ss_hot

`make model-noise` (`signoff sim records/model.toml noise --corner ss_hot`) runs the enc bench's computation on the transistors and the extracted ladder, and then `.noise` on the model at the same code (RANGE 0 TRIM 13) with the parameters at ss_hot.

| Source | ENC (e-) |
|---|---|
| Transistors and extracted ladder, with the leakage's shot noise | 425.3 |
| Model | 426.2 |
