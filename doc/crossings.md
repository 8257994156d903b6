# Crossings of the operating ranges

The sign-off corners pair slow transistors with slow passives and fast with fast. Before the corners were taken as closed, the shortest bench of each block was run at the crossings that the specification's ranges also allow, and at the two cold corners. The runs use `records/crossings.toml` through `make crossings` (`signoff sim` of the stab, leak, pd, ladder and supply-step benches), with the feedback network extracted from its layout and the amplifier and bias network on their schematics. They are not part of CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |

## Results

Figures from `make crossings JOBS=4` on 2026-12-24, on the circuit with the repaired bypass gates, canceller, class-AB bias and VREF generator. The current into IN is the worst of the bottom, nominal and top codes.

| Bench (block) | Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | ff_cold |
|---|---|---|---|---|---|---|---|
| stab (amplifier) | phase margin, worst of 0.5, 2 and 4 pF | at least 50° | 85.8° | 67.5° | 66.4° | 89.3° | 75.7° |
| leak (amplifier, bias, canceller, ladder) | net current into IN | ±0.15 nA | −0.012 nA | +0.014 nA | −0.011 nA | −0.088 nA | −0.050 nA |
| pd (bias network and sequencer) | power-down current | 3 µA | 0.30 µA | 1.91 µA | 0.70 µA | 1.93 µA | 0.69 µA |
| ladder (feedback network) | noise against the closed form | 15 % | 2.4 % | 1.6 % | 1.6 % | 1.7 % | 1.6 % |
| supply_step (feedback network) | charge onto IN per mV of supply step, nominal and top codes | none | 93 to 97 e- | 121 to 123 e- | 98 to 100 e- | 133 to 141 e- | 133 to 144 e- |

The first run of these benches, before the nulling resistors were doubled, gave 49.4° at ss_bcs with 4 pF, below the 50° limit. More compensation capacitance lowered it further (46.5° with 8 pF a side), and a larger nulling resistor raised it. With 15 µm of rppd in each nulling resistor in place of 7.7 µm, the margin holds over the crossings and the sign-off corners, so no crossing is kept as a row of its own.

The net current into IN is largest at ff_wcs (−0.088 nA). There the replica over-cancels, because a replica finger passes more gate current against a finger of the input pair when the folding nodes sit near the inputs. The current is within the limit of 0.15 nA with 40 % to spare, but the margin comes from where the replica's finger count sits between the fast corners, so it is the first figure to check after a change of the amplifier.

## Supply step

The supply-step bench (`benches/supply_step.sp`) holds IN, OUT and VREF at 0.25 V, steps the feedback network's supply by 1 mV and integrates the current out of IN for 20 µs. The step reaches IN through the gate capacitance of the bypass gates and their dummies, whose drivers follow the supply. About 93 to 144 electrons reach IN per mV of supply step, so 1 mV of ripple on the supply inside the shaping time is about a third of the ENC limit of 450 e-. Before the bypass gates were reduced, the same bench gave 565 to 820 e- per mV at tt and ff_cold. The macro's supply therefore needs a filter or a regulator that keeps ripple in the shaper's band well under 1 mV.
