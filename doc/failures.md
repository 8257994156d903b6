# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## Bypass gates too weak at mid-rail at ss_cold

At ss_cold the decay constant after a 0.7 V pulse was 1.7 % longer than after the trim pulse (decay bench, ss_cold, schematic, first-cut amplifier). The bypassed TRIM sections sit 24 units from IN at the nominal code, so their node rises to about 0.67 V during the decay. There the transmission gates of 0.5/0.13 um (NMOS) and 1/0.13 um (PMOS) reached 118 kOhm, because neither device is far above its threshold at 1.08 V and 0 C. The gates were widened to 3/0.13 um and 8/0.13 um, which keeps them below 11.4 kOhm from 0.2 to 1.05 V at ss_cold, and the difference fell to 0.23 %. Off, the wider gate still leaks less than 1 nA at ff_hot, about 0.7 GOhm across a section.
