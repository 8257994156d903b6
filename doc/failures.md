# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## Bypass gates too weak at mid-rail at ss_cold

At ss_cold the decay constant after a 0.7 V pulse was 1.7 % longer than after the trim pulse (decay bench, ss_cold, schematic, first-cut amplifier). The bypassed TRIM sections sit 24 units from IN at the nominal code, so their node rises to about 0.67 V during the decay. There the transmission gates of 0.5/0.13 um (NMOS) and 1/0.13 um (PMOS) reached 118 kOhm, because neither device is far above its threshold at 1.08 V and 0 C. The gates were widened to 3/0.13 um and 8/0.13 um, which keeps them below 11.4 kOhm from 0.2 to 1.05 V at ss_cold, and the difference fell to 0.23 %. Off, the wider gate still leaks less than 1 nA at ff_hot, about 0.7 GOhm across a section.

## Whole-circuit transients stopped at a clock edge

The first runs of the sequencer on the kit's standard cells stopped with "Timestep too small ... trouble with node vdd" between 0.55 and 2.4 µs, at a clock edge after EN rose (sequencer deck at tt, method=gear, reltol=1e-4). Changing the integration method, reltol, gmin, itl4, the maximum step (0.2 ns), the supply's source resistance, or adding 2 fF wire loads on every net only moved the edge at which the run stopped. A build of the kit's PSP 103 source with a print statement showed the cause: at the failing step the first Newton iterate put the gated clock at 4.8 V and an internal node of the clock gate at −2.8 V, later iterates ran to 10^45 V and the junction currents became NaN. The kit's MOS model has no Newton limiting, and ngspice hands an OSDI device the last iterate rather than a predicted one when it retries a step, so one diverged iterate is never left. The default charge tolerance, 1e-14 C, is larger than the charge of any standard-cell node, so the step control never followed those nodes through their edges and the steps at an edge were too long for Newton. Every deck that holds the sequencer now sets `.option chgtol=1e-16`. With it the sequencer deck ran 2.6 µs in each of its three variants (with and without wire loads, chgtol 1e-16 and 1e-17). The cost is about 400 time points a clock cycle, about 6 s of CPU a cycle at tt, which puts the pulse bench at about 6 minutes instead of the two minutes it should take.

## Amplifier dead after a wake-up

In the first whole-circuit pulse run (pulse bench, tt, schematic) OUT did not step up on the 100 fC pulse: IN sat 36 mV above VREF and OUT drifted down, with a gain of −0.03 mV/fC. A deck of the three analog blocks with the sequencer's timing from sources showed why: in power-down the clamps empty the 13 pF tail gate line and the 18 pF sink gate line, and at wake the 10 µA bias currents slew them for about 0.8 µs, longer than the 0.7 µs bypass window, so the lines were left far off and then crept through their 2 MΩ and 500 kΩ filters (time constants of 27 µs and 9 µs). The NMOS cascode line, fed from the tail line, stayed near 0 V, so no current flowed in the folding branches. The benches that start from an operating point never saw it. The fix adds a 0.2 µs kick timer that pulls the tail line down and the sink line up through 30 kΩ and 40 kΩ while the bypasses are on, and widens the bypass switches to 20/0.13 µm (10/0.13 µm on the cascode line). In the same deck OUT is now within 2 mV of its final value 0.9 µs after PD_N rises at tt; at ff_hot the shorter bypass window still leaves the tail line settling for tens of µs, with OUT moving by up to 15 mV, which the wake bench at every corner will judge.
