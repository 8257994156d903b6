# Crossings of the operating ranges

The sign-off corners pair slow transistors with slow passives and fast with fast. Before the corners were taken as closed, the shortest bench of each block was run once at the crossings that the specification's ranges also allow. The runs use `records/crossings.toml` through `make crossings` (`signoff sim` of the stab, leak, pd and ladder benches), with the feedback network extracted from its layout and the amplifier and bias network on their schematics. They are not part of CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

Figures from `make crossings` on 2026-12-23, final circuit of this revision.

| Bench (block) | Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| stab (amplifier) | phase margin, worst of 0.5, 2 and 4 pF | at least 50° | 77.3° | 64.7° | 62.4° | 86.2° |
| leak (amplifier, bias, canceller) | net current into IN, top code | ±0.15 nA | −0.022 nA | −0.035 nA | +0.025 nA | −0.120 nA |
| pd (bias network and sequencer) | power-down current | 3 µA | 0.30 µA | 1.58 µA | 0.67 µA | 1.56 µA |
| ladder (feedback network) | noise against the closed form | 15 % | 13.0 % | 13.9 % | 13.5 % | 14.5 % |

The first run of these benches, before the nulling resistors were doubled, gave 49.4° at ss_bcs with 4 pF, below the 50° limit. More compensation capacitance lowered it further (46.5° with 8 pF a side), and a larger nulling resistor raised it. With 15 µm of rppd in each nulling resistor in place of 7.7 µm, the margin is at least 62.4° over the crossings and the sign-off corners, so no crossing is kept as a row of its own.

The net current into IN is largest at ff_wcs (−0.120 nA), where the replica over-cancels by the gate current of the sense amplifier's input on the replica gate. It is within the budget of 0.15 nA, with 20 % to spare.
