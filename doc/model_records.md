# Records on the channel model

These records run on the Verilog-A model of the channel (`model/fulrest.va`), outside CI, with `records/model.toml`. Each run first takes the model's parameters from the block benches at its corner, on the amplifier and the bias network from their schematics and on the feedback network as extracted from its layout. The runs below were made on 2026-12-23 on the sources of commit b581040.

## Parameters at tt

The parameters that every run at tt printed, from `ladder_parameters` and `amplifier_parameters` in `fulrest/model.py`:

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| r_unit | 265.88 kΩ | a0 | 23676 |
| r_range1 | 558.5 Ω | gbw | 33.2 MHz |
| r_range0 | 6.17 kΩ | vref | 0.2488 V |
| r_trim3 | 6.50 kΩ | offset | −0.12 mV |
| r_trim2, r_trim1, r_trim0 | 4.80, 4.66, 4.61 kΩ | out_low, out_high | 0.0 V, 1.2 V |
| cf | 1.0027 pF | c_in | 2.41 pF |
| c_unit | 7.64 fF | en_white | 4.14 nV/√Hz |
| c_range1, c_range0, c_trim | 75.4, 9.2, 13.1 fF | en_flicker | 1.71 µV (at 1 Hz) |
| cinj | 20.42 fF | r_reset | 42.8 kΩ |

The line's admittance from 1 to 100 kHz at eight codes was fitted with an rms error of 0.146 %. The ladder measures 21.004 MΩ at the top code and 4.260 MΩ at the bottom code. The amplifier's gain, bandwidth, offset, input capacitance and noise are measured in the channel at the nominal code, with the loop opened at AC between IN and INM. The output range is that of the open loop with 50 mV of input either side of VREF, so the model reaches the rails where the transistors do.

## Pile-up

`make pileup` (`signoff sim records/model.toml pileup --corner tt`) puts a second pulse 1 to 50 µs after the first, each of 100 fC or of 700 fC (a 0.7 V step), and compares the second pulse's amplitude with a lone pulse's. Each amplitude is read 0.3 µs after its pulse, above the decaying tail of the first pulse alone. The record also runs the large pulses on the transistors at 5 and 10 µs.

| Spacing (µs) | 100 fC (%) | 0.7 V step, model (%) | 0.7 V step, transistors (%) |
|---|---|---|---|
| 1 | +0.01 | −59.88 | |
| 2 | +0.01 | −51.87 | |
| 3 | +0.01 | −43.37 | |
| 5 | +0.01 | −28.92 | −28.17 |
| 7 | +0.01 | −17.12 | |
| 10 | +0.00 | −3.26 | −3.85 |
| 15 | −0.00 | +0.01 | |
| 20 to 50 | within ±0.01 | within ±0.03 | |

A 100 fC pulse on the tail of another is reproduced within 0.012 %. A second 0.7 V step within 12 µs drives OUT into the 1.2 V supply, so its top is lost. The first run of this record, with an output clamp of 10 mV softness, gave −38.8 % at 5 µs against −28.2 % on the transistors, and the clamp was made harder (see `doc/failures.md`).

## Trim over mismatch

`make trim-mismatch` (`signoff sim records/model.toml mismatch --corner tt`) runs the production trim procedure (`fulrest.trim.trim`) on 200 dies of the model, drawn with seed 20261223. Each die draws the kit's statistical spread of the rhigh sheet resistance (8.33 %) for every unit and of the MIM area capacitance (3.3 %) for Cf and the line, and the rhigh local mismatch (5 %·µm over the square root of the area, 0.85 % for a unit of 0.42 µm × 82 µm) for each section of the ladder, scaled by the square root of its number of units. The kit gives no mismatch for the line's own capacitance, and the local mismatch of Cf (0.04 %) is left out.

| Figure | Value |
|---|---|
| Dies trimmed | 200 of 200 |
| Decay constant at the nominal code | mean 9.869 µs, sigma 8.99 % |
| Trimmed decay constant | 9.848 to 10.137 µs, mean 9.995 µs, sigma 0.756 % |
| Worst trimmed error against 10 µs | −1.52 % (limits ±3 %) |
| Codes chosen | RANGE 1 on 192 dies, RANGE 2 on 7, RANGE 0 on 1 |

Two earlier runs of this record missed. With the first model, whose capacitances came from the admittance at 100 Hz alone, the trimmed decay reached −8.97 %, because that model's line was too slow in RANGE 2 and 3. With the model fitted over 1 to 100 kHz but the earlier trim procedure, which corrected once, 17 dies ended between 9.44 and 9.63 µs (worst −5.61 %). Both faults and their fixes are in `doc/failures.md`.

## ENC at ss_hot

`make model-noise` (`signoff sim records/model.toml noise --corner ss_hot`) runs the enc bench's computation on the transistors and the extracted ladder, and then `.noise` on the model at the same code (RANGE 0 TRIM 13) with the parameters at ss_hot.

| Source | ENC (e-) |
|---|---|
| Transistors and extracted ladder, with the leakage's shot noise | 437.9 |
| Model | 444.9 |
