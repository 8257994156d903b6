Design review
=============

The plan of Fulrest was reviewed before design work started, by reading the
requirements and the plan only. Each finding below was worked through with
numbers and a failing case, and the plan was changed before any circuit was
drawn. A second reading of the plan and the specification added three more
cases, listed after the first nine. No limit of the specification was eased.

The last column names the run or test that covers each case. Runs named for a
corner other than tt are part of ``signoff run signoff/fulrest.toml`` at every
corner of the row. Where such a run does not pass yet, the row stands in
``signoff/pending`` with its figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With OUT pulled to VSS in power-down, the ladder's line starts empty.
       At ff_hot the trimmed code of about 67 units leaves about 20 fC missing
       when RST falls, and the baseline is 10 mV off at 2 us.
     - serious
     - A keeper of about 0.5 uA holds the generator side of VREF, and a switch
       holds OUT on it in power-down. IN and the ladder follow through the
       closed reset switch, so no line has to charge at wake-up.
     - wake bench at every corner, nominal code and top code (RANGE 3, TRIM 15)
   * - The VREF filter (RF of tens of MOhm into CF) cannot be charged in the
       1 us FAST window, and VREF sags about 12 mV after READY for about 0.8 ms.
     - serious
     - The keeper holds RF and CF charged in power-down. The generator has at
       most 5 kOhm of output resistance, FAST shorts RF (about 12 MOhm) into CF
       (about 32 pF), and the filtered node has no clamp.
     - wake bench: VREF error when FAST falls (``vref_err_mv``), baseline
       against the operating point of the same circuit out of reset
   * - Two NMOS of 0.15/4 um in series give about 440 kOhm at ss_cold, leave
       about 0.2 V on Cf when RST falls, and inject 5.5 fC at ff_hot.
     - serious
     - Two NMOS of 0.15/0.7 um with the middle node clamped to VREF while open.
       The pair measures 42 kOhm at ff_hot and 55 kOhm at ss_cold (limits 30
       and 100 kOhm).
     - wake bench from a long power-down at ss_cold, stab bench with the reset
       switch closed
   * - The sequencer's clock runs in power-down, and 6 to 7 flops held in reset
       draw about 3.5 uA at 20 MHz and 1.32 V.
     - serious
     - The clock passes sg13g2_lgcp_1, enabled only while EN is high and READY
       is low, and an AND gate stops CLK ahead of the gate while EN is low.
     - pd bench at ff_hot with CLK running at 20 MHz
   * - The trim range and the first code ignored the line. The nominal code gave
       9.4 us at tt, bcs needed 67 of 71 units, and a code computed in
       proportion at ff gave 9.54 us.
     - serious
     - N = 16 + 16 RANGE + TRIM (16 to 79 units of 266 kOhm). The trim
       procedure computes the code from the ladder's expression and corrects it
       on each new measurement, each range by its own, until a code comes
       round again.
     - trim bench at every process and supply corner and over mismatch,
       ``tests/test_trim.py`` with a unit capacitance 30 % off and with a
       range boundary, ``make trim-mismatch`` on 200 model dies
   * - A bypassed group inside the line keeps its capacitance with weight
       x (1 - x), so at the tt code the decay is 5.4 % below the uniform
       expression.
     - minor
     - The range groups sit nearest IN, and the procedure computes the decay
       from the real group positions.
     - ``tests/test_trim.py`` (weight of a bypassed group inside the line),
       model bench (``model_decay`` at every corner)
   * - During the decay of a 0.7 V pulse the switched ladder nodes rise by up
       to 0.74 V, where an NMOS bypass at ss_cold barely conducts.
     - minor
     - Every bypass switch is a transmission gate.
     - decay bench at ss_cold, the project's row ``decay_large_pulse`` (decay
       after a 0.7 V pulse within 1 % of that after the trim pulse)
   * - A clamp on the IBIAS line would pass the host's 5 uA in power-down.
     - minor
     - A series switch opens the pin in power-down, and the pin side has no
       clamp.
     - pd bench, with the host modelled as an NMOS mirror that stays on
   * - 15 MHz of gain-bandwidth closes the loop at 2.1 to 2.4 MHz with 4 pF, a
       rise of 146 to 167 ns plus the detector pulse.
     - minor
     - 20 MHz of unity-gain frequency at ss_hot and at least 12 V/us at the
       compensation node.
     - rise bench at ss_hot, stab bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake bench took its final baseline from the end of a 50 us run. A
       VREF that is 10 mV off when FAST falls creeps with RF CF = 384 us, so
       that final value is itself about 9 mV wrong.
     - serious
     - The wake bench takes the final baseline from a reference channel in the
       same deck, active and out of reset, whose operating point is the DC
       solution of the same circuit.
     - wake bench (``wake_us``, ``baseline_err_mv``, ``vref_err_mv``)
   * - After a 50 ns power-down at the peak of a 0.7 V pulse, the ladder's
       interior still holds its ramp when RST falls, and about 8 fC moves OUT
       by about 8 mV.
     - serious
     - Every bypass gate is closed while FAST is high, so each section settles
       from both ends, and only the fixed 16 units stay in circuit in reset.
     - wake bench, second enable after 50 ns of power-down at a 0.7 V peak
   * - At ss_hot trim bypasses the groups of 32 and 16 units at IN. As lines
       with both ends on IN they add about 166 e- to the ENC, above the 450 e-
       limit with the rest of the budget.
     - serious
     - The groups of 32 and 16 are split into sections of 8 units, each with
       its own bypass gate.
     - enc bench at ss_hot, with the code that trim picks at 27 C

Review of the first circuit
---------------------------

The first circuit was measured at its operating point, in ``.noise`` and in the
wake bench's waveforms, and the revised plan was read again. The cases below
are the faults that this showed, with the change made in the circuit and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff_hot the amplifier's own RC timer ended the bypass of its filtered
       bias lines 0.5 us after PD_N, and the tail line then crept through
       5 MOhm. OUT swung by up to 90 mV after a second enable and took 42 us
       to come within 5 mV.
     - serious
     - The RC timer is removed. The bypasses of the tail, sink and cascode
       lines take the sequencer's FAST, which is high in power-down and for
       24 clock cycles after EN rises, so any power-down restarts the window.
       The resistive kick still ends within 0.2 to 0.4 us.
     - wake bench at every corner, both codes, both enables
   * - Each input device passes about 0.95 nA of gate current at ff_hot, and
       the on NMOS of a bypass gate passes about 90 pA/um more into the line.
       OUT settled 19 to 24 mV below VREF.
     - serious
     - A replica of the input device (0.6 of a side, drain on source) sits on a
       filtered copy of the common node. A sense amplifier holds its gate at
       the unfiltered reference with a thick-oxide NMOS sink, whose gate
       current is copied off both inputs. The RANGE1 sections, whose gates
       always close with both ends on IN, use thick-oxide NMOS gates with
       thick-oxide charge dummies, and the other gates have narrower NMOS.
     - leak bench, project row ``input_current`` (net current into IN at the
       top code, at most 0.15 nA at every corner), wake bench
   * - The non-inverting device's gate current flowed through the 12 MOhm
       filter resistor, and VREF moved by 7 to 11 mV after FAST fell.
     - serious
     - The gate current is copied off VREF by the same canceller. RF is 20
       units (5.3 MOhm) and CF is 56 pF, so RF CF^2 is 1.67e-14 Ohm F^2 at
       tt. FAST falls after 24 cycles so that CF follows the generator
       within 1 mV at 1.08 V.
     - wake bench, project row ``vref_at_fast`` (VREF error when FAST falls,
       at most 1 mV at every corner)
   * - The ENC was 440.6 e- at ss_hot on the schematic ladder, 2 % under the
       limit before the drawn ladder adds its wiring.
     - serious
     - The enc bench prints its breakdown by device group. The mirror devices
       are 1 um long at the same W/L for their flicker noise, the replica's
       filter resistor is shunted by 4 pF, and the thick-oxide RANGE1 gates
       pass no gate current or its shot noise into IN.
     - enc bench at ss_hot on the extracted ladder, with its breakdown
   * - The budget allowed 0.3 nA of gate current a side but only 0.25 nA into
       IN, which left 5.5 mV at 2 us at the top code at ff_hot.
     - serious
     - One budget of 0.15 nA of net current into IN, 1 fC of injection at RST
       and 1 mV of VREF error.
     - project rows ``input_current`` and ``vref_at_fast``, wake bench
   * - A 50 ns power-down during a pulse leaves the ladder's line charged.
     - already handled
     - Every bypass gate stays closed while FAST is high, so each section
       settles from both ends.
     - wake bench, second enable after 50 ns of power-down at a 0.7 V peak
   * - The plan took the final baseline from the end of a 50 us run.
     - already handled
     - The wake bench takes it from a reference channel that is active and
       out of reset from the start.
     - wake bench (``baseline_err_mv``)
   * - A pending reason gave a figure from another run than the one it cited.
     - minor
     - Each pending reason states the figures of the run that it names.
     - ``signoff/pending``

Review of the corners and the drawn feedback network
----------------------------------------------------

The circuit that signed off with its feedback network drawn was measured
outside its own benches: at ff MOS, 1.32 V and 0 C, over mismatch at ff_hot,
at every code, and at every fall of FAST. The cases below are the faults that
this showed, with the change made and the run that covers it. ff_cold (ff,
1.32 V, 0 C, passives at bcs) is now a fifth corner of the locked limits, so
every row judged at every corner also runs there.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff_cold the wake bench's top code took 8.5 us (limit 2 us). The
       16 um thick-oxide RANGE1 gates released about 20 fC into the line
       when FAST fell, and their dummies cancelled it only at the four first
       corners. With both ends held, the line's slowest mode decays with
       R C / pi^2, 1.1 to 1.8 us at the top code at ff_cold, so returning the
       gates early cannot empty it before RST falls.
     - serious
     - The RANGE1 gates are 2.5/0.45 um, the smallest that stays under 5 % of
       a unit at ss_cold (12.4 kOhm against 13.3 kOhm), with dummies of half
       their width. The charge into IN when FAST falls is 1.0 to 1.6 fC at
       every corner, against 12.5 to 19.8 fC before, so the released charge
       holds its own share of the budget. With the dummies moved by 20 %
       (1.0 and 1.5 um) the top code's OUT at READY moves by 0.35 mV at
       ss_cold and 0.9 mV at ff_cold. At 1.5 um the first wake-up at ss_cold
       takes 2.54 us, because OUT already starts about 3 mV low there from
       the detector's leakage across the top code's 28 MOhm, so the dummies'
       size still carries the last 0.6 mV of margin (open, see
       ``signoff/pending``).
     - wake bench at every corner, both codes, both enables (``wake``);
       short wake bench over 8 samples at ff_cold (``wake_mismatch``); wake
       bench at ss_cold and ff_cold with the dummies at 1.0 and 1.5 um, on
       copies of commit 4cbe1d4
   * - The canceller's sink and copies were 0.6/4 um thick-oxide NMOS in weak
       inversion. Over 8 samples at ff_hot the current into IN spanned -0.197
       to +0.196 nA, and a die at -0.24 nA woke in 4.5 us.
     - serious
     - The sink and each copy are four 6/4 um units (96 um2, 40 times the
       area), equal and placed for a common-centroid drawing.
     - leak bench over 8 samples at ff_hot and ff_cold
       (``input_current_mismatch``), short wake bench over 8 samples at
       ff_cold (``wake_mismatch``)
   * - The row on the current into IN was judged at the top code, where every
       thin-oxide bypass NMOS is off. At ff_hot it gave +0.021 nA there,
       +0.207 nA at the nominal code and +1.05 nA at code 0. The on NMOS
       passed 130 to 180 pA each, and each PMOS well on VDD leaked 11 to
       20 pA/um into the line. Thick-oxide gates would turn off on the nodes
       that rise to 0.54 to 0.67 V during a 0.7 V pulse at 1.08 V and 0 C.
     - serious
     - Each thin-oxide gate keeps an NMOS and a PMOS, so it conducts on every
       node, but the NMOS is two 0.15/0.13 um fingers (2.5 pA each at
       ff_hot) and the 2 um PMOS has its well on its OUT-side node, so no
       well junction sees the supply. The PMOS gate follows the code alone,
       so FAST moves no PMOS gate. The three codes now differ by 8 pA or
       less at every corner.
     - leak bench at the bottom, nominal and top codes at every corner
       (``input_current``), decay bench at ss_cold (``decay_large_pulse``),
       ladder bench (``ladder_noise``)
   * - XM1's gate current met 0.97 of itself in its copy, but XM2's met 0.84,
       because the copy on the non-inverting input was 5/6 of the sink. The
       thin-oxide sense input added 0.375 nA to the replica node.
     - serious
     - The two copies are equal. The sense inputs are 4/1 um of thin oxide,
       about 10 pA at ff_hot (1 % of the replica's current), on a 5 uA tail
       that stays in saturation at ss_cold (0.319 V against 0.115 V). The
       replica is the pair's own finger with its drain on its source. Its
       finger passes 1.6 (ff_hot) to 2.1 (ss_cold) times a finger of XM1,
       because the folding nodes sit 0.08 V above the inputs at ff_hot and
       near them elsewhere, so its 58 fingers are placed between the two
       fast corners. The leak bench prints the net current into VREF's
       filter as well.
     - leak bench (``iin_na``, ``ivref_na``) at every corner and over 8
       samples at ff_hot and ff_cold, enc bench at ss_hot with its
       breakdown, ``make crossings``
   * - At ss_cold the class-AB stacks sat in triode (Vds 0.113 V against
       Vdsat 0.228 V), and the output devices carried 22 uA, not 50 uA.
     - minor
     - The stack sources hang from a weak-inversion line of their own, and
       the control devices XM15 and XM16 work in weak inversion. At ss_cold
       every stack device is saturated and the output stage carries 30 uA
       (53.5 uA at tt).
     - rise bench at ss_cold (``rise_cold``), stab bench at every corner
   * - At ss_cold VREF was 1.24 mV low at the second FAST fall and still
       1.17 mV low 50 us later. The amplifier's common node fell 0.27 V about
       0.25 us after the re-enable and pulled CF down through the input
       pair's gate capacitance, and the 4.5 kOhm generator settled that with
       0.35 to 0.41 us.
     - serious
     - GEN is driven by an NMOS source follower (0.8 to 1.1 kOhm) whose gate
       comes from a set branch of the same device at the same current
       density, so a kick decays with 0.05 to 0.08 us at every corner.
     - wake bench at every corner, VREF at every fall of FAST
       (``vref_at_fast``)
   * - READY rose while OUT was still 3 to 4 mV low at ff_hot.
     - minor
     - The charges that FAST and RST release into IN are small by design:
       1.0 to 1.6 fC at FAST and 0.5 to 1.0 fC at RST. Most of what is left
       at the top code is the offset of the current into IN across Rf, which
       the reset clears and which returns with the decay.
     - wake bench (``out_ready_mv``, a record)
   * - A die that the trim procedure refused printed the decay at the nearer
       end of the range, so a die at 9.9 us at the top code passed.
     - serious
     - A refused die prints ``tau_us = 0``, which fails ``decay_trimmed``,
       with the nearer end as a note.
     - ``tests/test_trim.py`` (refused die)
   * - The wake deck clamped a missing crossing to 0 us, so a second enable
       after the end of the transient read as an instant wake-up.
     - minor
     - A window that the transient does not show, or a crossing that is not
       found, fails its measure, and signoff voids the run. The figure is 0
       only where OUT stays within 5 mV through the whole window.
     - wake and short wake benches, run with a shortened transient
       (``--at stop_at``)
   * - The planted unit-length slip moved the model, but no row on the model
       failed. The model floored the RANGE1 gate at 10 Ohm, and its fixed
       constants had no stated reason.
     - minor
     - A project row runs the production trim on the model at every corner
       (``model_trim``), and the slip is listed against it. Each bypass gate
       is measured by itself, and the model's constants carry their reasons.
     - fault ``unit_length_slip_model``, model bench
   * - The ladder check took defaults for missing variables, and the logic
       runner ignored unknown lines. The nearer-end and worst-value choices
       had no tests. The RANGE1 gates and the tail and sink bypasses were
       single fingers of 16 and 20 um. Some reasons beside the sizes were out
       of date. The amplifier's internal nodes and FAST, RST and PD_N had no
       wire loads. A 1 mV supply step put 565 to 820 e- onto IN through the
       gate drives.
     - minor
     - The ladder check and the logic runner fail on missing variables and
       unknown lines, with tests. Wide devices are split. Each reason gives
       the size it stands beside. Every internal node and the three top-level
       lines carry a wire load. A 1 mV step now puts 120 to 144 e- onto IN
       (``benches/supply_step.sp``, recorded in the crossings record).
     - ``tests/test_logic.py``, ``tests/test_trim.py``, ``make crossings``,
       supply-step bench at tt and ff_cold
   * - The mismatch wake-up over 8 samples did not fit CI in the full deck,
       and a short deck that took its final value from its own end passed a
       die still 8 mV off.
     - serious
     - A short deck of 5.2 us at the top code takes each die's final value
       from an operating point of the same sample in the same run. It takes
       about 5 s a sample.
     - short wake bench over 8 samples at ff_cold (``wake_mismatch``)
   * - The current rows over mismatch ran at ff_hot alone, while the
       weak-inversion mismatch of the copies is larger when cold.
     - serious
     - The current row over mismatch runs at ff_hot and ff_cold, and the
       mismatch wake-up at ff_cold, where 7 of 8 dies missed before the
       repairs.
     - ``input_current_mismatch``, ``wake_mismatch``

Review of the whole-range repairs
---------------------------------

The circuit that signed off at five corners was then measured away from the
corner where each row is judged: the operating point of every device, the
noise breakdown and the wake-up at every corner, and the waveforms of the
canceller. The cases below are the faults that this showed, with the change
made and the run that covers each. The figures come from the sign-off run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ENC was 503.5 e- at ff_hot and 458.2 e- at ff_cold (limit 450 at
       ss_hot only). The copies on IN carry the pair's gate current, ten times
       larger at ff_hot, so the noise of the sense amplifier, its tail line
       and GEN reached IN through them across the shaper's band.
     - serious
     - The canceller has no sense amplifier. One transconductor of a few nS
       charges an 8 pF hold capacitor, so its loop crosses over at 6 to
       230 Hz. The tail and sink lines sit on 84 pF behind 2 MOhm with their
       diodes split 3:1, the mirror gate line and the NMOS cascode line are
       filtered, and the VREF filter is 13.6 MOhm into 96 pF. In the run of
       commit 1ac26e9 named in the README the ENC is 344.4 to 425.7 e- over
       the five corners, the canceller gives 33.1 e- at ss_hot and 105.7 e-
       at ff_hot (105.6 e- of it the copy's own shot noise), the filtered
       bias lines at most 20.3 e-, and the VREF generator, bias mirrors and
       host mirror at most 24.6 e- together.
     - ``enc_corners`` at the five corners, with the enc bench's breakdown
   * - The ENC had no room for mismatch or for the drawn input: with 300 fF
       on INM, 2 of 4 samples at ss_hot exceeded 450 e-.
     - serious
     - INM carries 150 fF of estimated wiring until the amplifier is drawn.
       Over 8 samples at ss_hot, each at its own code, the ENC is 427.4 to
       429.1 e- in the run of commit 1ac26e9.
     - ``enc_mismatch``, 8 samples at ss_hot, each die at its own code
   * - XM12 sat 108 mV and XM8 30 mV into triode at ff_hot, XM9 and XM10 5 to
       12 mV at ss_hot, and XM15 and XM16 8 to 12 mV at ss_cold.
     - serious
     - An operating-point bench prints vds - vdsat of every signal-path
       device and the smallest one. The PMOS cascode gate follows a replica
       of the output PMOS gate through a divider, the NMOS cascode sets the
       folding nodes from a replica of the output NMOS, and the mirror's
       degeneration gave way to longer devices. The smallest margin is
       2.2 mV (XM8) at ff_hot, 6.0 mV (XM16) at ss_cold
       and 7.9 mV (XM10) at ss_hot in the sign-off run of commit 230bdec, so
       the row stays open with three recorded attempts.
     - ``headroom`` at the five corners (open, see ``signoff/pending``)
   * - The class-AB output current ran from 29.8 uA at ss_cold to 86.4 uA at
       ff_hot, set by replicas of unlike devices.
     - serious
     - Every stack replica is built from fingers of the device it copies, and
       the NMOS replica is cascoded at OUT's level. The current runs from
       32.4 uA at ss_cold to 71.6 uA at ff_hot in the sign-off run of commit
       230bdec, just outside 33.0 to 68.5 uA, and the row stays open with
       three recorded attempts.
     - ``classab_iq`` at the five corners (open, see ``signoff/pending``)
   * - XMTAIL passed 2.46 nA of gate current into 5 MOhm at ff_hot, about
       9 mV on the tail line, and the sense amplifier's mirror load sat 3 to
       10 mV from triode.
     - minor
     - Three of the four units of each line diode hang on the filtered line,
       so the line moves by a quarter of its resistor's drop: 0.95 mV on the
       tail line and 0.93 mV on the sink line at ff_hot. The sense amplifier
       is gone, and the transconductor's devices keep 77 mV or more.
     - op bench, the resistors' reasons in the netlist
   * - The ENC budget's terms added up to 450.2 e- at ff_hot and 438.4 e- at
       ss_hot before mismatch and wiring.
     - serious
     - The budget now has a column for each corner with lines for the INM
       wiring and mismatch, about 430 e- at ss_hot and 444 e- at ff_hot.
       The run of commit 1ac26e9 gives 425.3 e- at ss_hot and 425.7 e- at
       ff_hot with the 150 fF, and at most 429.1 e- over mismatch at ss_hot.
     - enc bench at ss_hot and ff_hot, README's ENC tables
   * - Sizing alone cannot give every stack device 30 mV: at ss_cold the
       output gates leave about 97 mV across XM15 and XM16, and wider output
       devices push XM12 and XM8 further into triode at ff_hot.
     - serious
     - The cascode biases follow replicas of the output gates. Three attempts
       are recorded in ``doc/failures.md``. With the output pair's threshold
       spread of about 295 mV from ss_cold to ff_hot, about 50 to 80 mV are
       left for six margins at 1.08 V, so the row needs another output stage
       or a higher baseline.
     - ``headroom`` (open)
   * - A fast mode that had to settle the current exactly could not at
       ss_cold, where the loop settles with about 45 us.
     - minor
     - The loop runs through power-down, with the replica's source held by a
       follower at the pair's current density, so the drive is near its final
       value at every wake-up and the window only trims it. The canceller
       bench prints the error that the drive leaves on Cf from RST's fall to
       2 us: within 0.026 mV at every corner in the sign-off run of commit
       230bdec, with the copies' error current at FAST's fall at +31 pA at
       ff_hot and -20 pA at ss_cold.
     - ``canceller_error`` at the five corners, both wake-ups
   * - A low-pass inside the integrating loop would leave about 3 degrees of
       margin and ring near 2 kHz.
     - serious
     - The loop's gain drops instead: the transconductor's tail is the gate
       current of eight replica fingers, so its crossover stays at a quarter
       of the replica gate's own pole. The margin is 64.0 degrees at ff_hot
       (230 Hz) to 84.4 degrees at ss_cold (5.7 Hz) in the sign-off run of
       commit 230bdec.
     - ``canceller_margin`` at the five corners, from an AC run with the loop
       broken at the hold capacitor
   * - The trim read RANGE 2 TRIM 14 at ff as 10.03 us, where OUT's tail
       decays with 9.20 us.
     - minor
     - The fit takes the baseline before the charge and starts 6 us after it,
       past the slow head.
     - ``decay_tail``, ``tests/test_decay.py``
   * - The ladder-noise and INL figures named no code or pulse, the decay
       constant was undefined, and no document said EN must start low.
     - minor
     - The documents name each, and the EN rows require EN low at power-up.
     - README, datasheet
