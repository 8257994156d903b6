# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## Bypass gates too weak at mid-rail at ss_cold

At ss_cold the decay constant after a 0.7 V pulse was 1.7 % longer than after the trim pulse (decay bench, ss_cold, schematic, first-cut amplifier). The bypassed TRIM sections sit 24 units from IN at the nominal code, so their node rises to about 0.67 V during the decay. There the transmission gates of 0.5/0.13 um (NMOS) and 1/0.13 um (PMOS) reached 118 kOhm, because neither device is far above its threshold at 1.08 V and 0 C. The gates were widened to 3/0.13 um and 8/0.13 um, which keeps them below 11.4 kOhm from 0.2 to 1.05 V at ss_cold, and the difference fell to 0.23 %. Off, the wider gate still leaks less than 1 nA at ff_hot, about 0.7 GOhm across a section. The gates were later set to 4/0.13 um and 5/0.13 um to balance the charge they inject when they open (see the top-code wake-up below); they then measure at most 8.4 kOhm from 0.2 to 1.05 V at ss_cold, and the decay after a 0.7 V pulse is 0.33 % from that after the trim pulse there.

## Whole-circuit transients stopped at a clock edge

The first runs of the sequencer on the kit's standard cells stopped with "Timestep too small ... trouble with node vdd" between 0.55 and 2.4 µs, at a clock edge after EN rose (sequencer alone at tt, method=gear, reltol=1e-4). Changing the integration method, reltol, gmin, itl4, the supply's source resistance, or adding 2 fF wire loads on every net only moved the edge at which the run stopped. A build of the kit's PSP 103 source with a print statement showed the cause. The failing step started at the beginning of a clock edge and tried to cross the whole 1 ns edge in one step of about 1 ns: its first Newton iterate put an internal node of the clock gate at −3.5 V and the gated clock at 4.8 V, later iterates ran to 10^45 V, and the junction currents became NaN. The kit's MOS model has no Newton limiting, and ngspice hands an OSDI device the last iterate rather than a predicted one when it retries a shorter step, so the run never left the diverged iterate.

A charge tolerance of 1e-16 C (the default 1e-14 C is larger than any standard-cell node's charge) kept the sequencer alone running, at about 6 s of CPU a clock cycle, but the whole circuit still stopped at the start of a clock edge at tt and at ss_cold (pulse bench) and in the power bench. The fix is in the benches' host sources: every 1 ns edge of CLK and EN is built from four quarter steps of 0.25 ns (the fixture's `host_clock`, and EN as a PWL with the same points), so ngspice places a breakpoint every 0.25 ns along each edge and no step crosses an edge. The waveform at the pins is the same 1 ns ramp as before. With it and the default charge tolerance the sequencer alone ran 2.6 µs at all four corners, at about 1.8 s of CPU a clock cycle.

## Amplifier dead after a wake-up

In the first whole-circuit pulse run (pulse bench, tt, schematic) OUT did not step up on the 100 fC pulse: IN sat 36 mV above VREF and OUT drifted down, with a gain of −0.03 mV/fC. A deck of the three analog blocks with the sequencer's timing from sources showed why: in power-down the clamps empty the 15 pF tail gate line and the 18 pF sink gate line, and at wake the 10 µA bias currents need about 0.8 µs to slew them. When the bypass window closed, 0.84 µs after PD_N rose at tt, the tail line was still 0.22 V above its level, and the lines then crept through their 5 MΩ and 500 kΩ filters (time constants of 77 µs and 9 µs). The NMOS cascode line, fed from the tail line, stayed near 0 V, so no current flowed in the folding branches. The benches that start from an operating point never saw it. The fix adds a kick timer of about 0.3 µs at tt that pulls the tail line down and the sink line up through 15 kΩ and 21 kΩ (rppd, at tt) while the bypasses are on, and widens the bypass switches to 20/0.13 µm (10/0.13 µm on the cascode line). In the same deck OUT is now within 2 mV of its final value 0.9 µs after PD_N rises at tt; at ff_hot the shorter bypass window still leaves the tail line settling for tens of µs, with OUT moving by up to 15 mV; the wake bench misses at ff_hot (see the last entry).

## Baseline off by up to 15 mV after a wake-up at the top code

The wake bench (2026-12-23, schematic) missed its 2 µs limit at every corner at the top code (RANGE 3, TRIM 15): 16.4 µs at tt, 18.8 µs at ss_hot, 49.8 µs at ff_hot and 22.9 µs at ss_cold. At the nominal code it met the limit at tt (0.58 µs from a long power-down, 0.67 µs after 50 ns of power-down at a 0.7 V peak), ss_hot and ss_cold, and missed at ff_hot (11.5 µs). A deck of the three analog blocks with the sequencer's timing from sources showed, at the top code and tt, OUT moving away from VREF after RST falls, to −15 mV 6 µs after it, and returning over tens of µs. With RST falling 6.5 µs after FAST instead of 0.2 µs, OUT stayed within 1.3 mV of VREF, so the 79-unit line was still disturbed from FAST's fall, when the bypass gates of the sections in the line turn off, as RST released IN. The disturbance scaled with the gates' size and changed sign with their NMOS to PMOS ratio: −25 mV with 1/8 µm, −15 mV with 3/8 µm, +11 mV with 3/1 µm. With 4/5 µm it stayed within 0.3 mV at tt. The gates are now 4/0.13 µm and 5/0.13 µm, and the wake bench meets the limit at tt (1.05 µs), ss_hot (1.10 µs) and ss_cold (0.89 µs).

## Baseline settling to a leakage offset at ff_hot (open)

At ff_hot the wake bench still misses: 49.75 µs at the top code and 11.5 µs at the nominal code (2026-12-23, schematic, gates of 4/5 µm). The reference channel in the same deck settles with OUT 24 mV below VREF at the nominal code and 20 mV below at the top code, which is a net current of 2.3 nA and 1 nA into the line on the IN side (the two codes disagree, so part of it may enter along the line); after RST falls the baseline approaches that offset with the ladder's resistance times Cf, 11 to 21 µs. VREF is also 7.2 mV below its final value when FAST falls. Which devices carry the current into IN has not been measured yet. The row stands in `signoff/pending`.
