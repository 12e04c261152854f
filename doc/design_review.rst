Design review
=============

The plan of the front end was reviewed before any circuit was drawn, and a
second set of cases was raised later from the plan and the specification
alone. The table keeps each finding with the case that shows it, how serious
it is, what we changed, and the bench or test that now covers it. Findings
R1 to R9 come from the first review (Design review of the plan), C1 to C3
from the second, V1 to V13 from the review of the first cut (Design review
of the plan, section Review of the first cut), and W1 to W6 from the review
of the drawn core (same document, section Review of the drawn core). W7 to
W10 of that review concern the detector's redesign and are not in this
table yet. D1 comes from mismatch runs at wider seeds than the locked
row's. A
bench named here is in ``signoff/lna.toml``; "every corner" means tt,
slow_hot, slow_cold and fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reading A with the detector tapped straight off RFOUT pulls DIN to 0 V,
       loads the VREF ladder through the VDB tap and drops VG1 by about 106 mV.
     - serious
     - DIN is reached only through series MIM caps, every switch sits on the
       0 V side of its cap, and VDB is a bypassed node that stays on in every
       mode (a ladder tap in the first cut, now a diode-connected copy of the
       detector's preamp fed from vdd, which no longer loads the ladder).
     - function bench at every corner, which prints VG1 and DIN in the normal,
       A, B and off modes (``vg1_*_v``, ``din_*_v``)
   * - R2
     - ss, 1.62 V and 120 C with the resistors low gave about 8 to 8.9 dB of
       S21 and 4.9 to 5.2 dB of noise figure, and that crossing was not a CI
       corner.
     - serious
     - slow_hot takes the resistors and caps low and fast_cold takes them
       high. Only the interstage tank is resistor loaded, and the tt gain
       target is 15 dB.
     - sparams and noise rows at slow_hot. The crossings outside CI were run
       for sparams, noise and stability (Design notes, Crossings outside CI);
       ss at 120 C with the passives high turned out the worst noise case at
       4.79 dB. Function and estimate at the crossings are still listed in
       ``signoff/pending``.
   * - R3
     - With an all-MIM reference divider the MIM's absolute spread alone costs
       1.1 to 1.2 dB of the 1.5 dB estimate budget.
     - serious
     - The divider's shunt leg is an inverted nfet_01v8 capacitor (C_N) and
       every series cap is a count of one MIM unit, so area and edge terms
       cancel. The 3.6% oxide spread of C_N, which the kit's corners don't
       vary, is added to the error figure as 0.31 dB.
     - estimate row at every corner with 8 seeds
   * - R4
     - A detector pair offset of 2.38 mV on a 10 mV reading at slow_hot moves
       the estimate by 1.62 dB.
     - serious
     - A common-source preamp inside the detector, shared by both readings so
       that its gain cancels, lifts the reading. The follower and its replica
       are sized for about 1 mV worst of 8 seeds.
     - estimate bench, which prints the residual offset of each seed
       (``offset_mv``)
   * - R5
     - The input coil's DC resistance carries the stack current, puts 40 to
       80 mV on RFIN and moves the supply current 15 to 20% over temperature
       with VG1 at the current ZTC point.
     - serious
     - The coil model has a DC resistance of wL/(2Q) and a parallel loss
       resistor. The ztc bench puts the coil in M1's source leg, and RF sources
       are AC-coupled in every bench.
     - ztc bench, supply_tempco row, coil test in ``tests/test_coil.py``
   * - R6
     - Switching path B stepped DIN by about 0.6 V, which recovered through the
       bias resistor in 240 to 450 ns.
     - moderate
     - The structure of R1, in which no switched node touches DIN's DC level.
     - reading_settle row at every corner, slow_cold included
   * - R7
     - 3.8 dB of noise figure at tt becomes 4.7 to 5.4 dB at slow_hot.
     - moderate
     - Target of 3.6 dB at tt and an interstage load of 1 kohm or more.
     - noise row at slow_hot
   * - R8
     - End points alone read 2.30 dB on a gain curve that peaks mid-range and
       really moves 2.58 to 2.77 dB.
     - moderate
     - The tempco bench samples every 20 C from -20 to 120 C and at 27 C.
     - gain_tempco and supply_tempco rows, ``tests/test_tempco.py``
   * - R9
     - The CI time table summed short.
     - minor
     - Re-summed, with the estimate bench's 32 runs counted.
     - CI duration, recorded in the README from each whole run
   * - C1
     - A reading held for only about 300 ns has its final value taken at the
       end of the window, so a slow tail (5% with a 300 ns constant) passes at
       172 ns while it really settles at 480 ns.
     - serious
     - Every reading is held for 1 us. The final value is the mean of the last
       50 ns, the run fails if the 50 ns before differ by more than the 1%
       band, and an RF ripple is averaged over ten periods first.
     - function bench; ``tests/test_signals.py`` plants that tail and a ramp
   * - C2
     - A reading started from off could wait for the ladder and VDB, and no
       bench entered one.
     - serious
     - The ladder and VDB stay on in every mode, off included. The function
       bench enters reading B and reading A from off.
     - reading_settle row, and the project's rows settle_from_off_b and
       settle_from_off_a
   * - C3
     - The estimate row compared the simulated error alone with 1.5 dB and had
       no sign convention, so a -2 dB error or a die at the oxide limit passed.
     - serious
     - ``estimate.error_db`` is the magnitude of the simulated error plus the
       0.31 dB oxide term, for every seed and corner.
     - estimate row, ``tests/test_estimate.py``
   * - V1
     - The output looked into 4.0 + j30.8 ohm at 2.45 GHz at tt, S22 was -0.84
       to -1.45 dB over the band at every corner, and S21 peaked near 2.1 GHz.
     - serious
     - At first a 56 ohm res_high_po across the load tank with a 9.8 pF block,
       because a matched drain near 500 ohm put S21 about 10 dB above its
       target. Since W2 the output is the plan's L-match from a 175 ohm drain
       (Design notes, Output match).
     - sparams bench, the project's s22 row at every corner
   * - V2
     - With the output matched and the load coil carrying 35 to 65% of the drain
       conductance, the coil's Q fall alone moves the gain 0.8 to 1.5 dB over
       temperature.
     - serious
     - The L-match's shunt coil carries about 23% of the drain conductance at
       27 C, and its Q fall is worth 0.52 dB of gain change at tt. A 1.5 pF
       middle-node bypass degenerates M2 and pays for it (W3).
     - gain_tempco row, and one tempco run at tt with the load coil's Q held at
       its 27 C value (Design notes, Output match)
   * - V3
     - A match Q near 4 loses S22 at slow_hot to the MIM's cap-low corner and
       the drain's rising conductance.
     - moderate
     - The match Q is 1.58 (175 ohm drain), and the coil sits 5% above
       resonance so that the MIM corner's S22 error is shared between slow_hot
       and fast_cold. Worst S22 is -12.7 dB (fast_cold) on the merged design.
     - s22 row at every corner, and tt with the passives low and high in
       ``doc/crossings.rst``
   * - V4
     - With the preamp's gate at VDB, reading A ran from 4.9 mV at slow_hot to
       69 mV at fast_cold, and seeds with -1.6 to -1.9 mV of offset put the
       estimate 2.19 dB off at slow_hot.
     - serious
     - In part. A current-biased three-stage preamp with its follower and
       replica sized for 1 mV was built and not kept (3.19 dB estimate error
       at slow_hot, 279 ns of settling at slow_cold; Design notes). The
       first cut's preamp is now the output of a current mirror: VDB is a
       diode-connected copy of it in ztc_bias, fed from vdd (Design notes,
       Reading settling on the extracted core). Reading A still spans 30:1
       over the CI corners (clean-clone run of bfdd4cf), and the readings and offsets that miss the plan
       are listed in ``signoff/pending`` (detector_reading, gain_estimate).
     - gain_estimate row at every corner with 8 seeds, the detector_law bench's
       centre reading at every corner, the crossings in ``doc/crossings.rst``
   * - V5
     - A current-biased preamp with its gate at VDB leaves its sink out of
       saturation at slow_cold.
     - serious
     - The mirrored preamp has its source on vss and no sink, so the
       headroom case does not arise. DIN stays at VDB in every mode, and VDB
       is the mirror's diode, which stays on in every mode.
     - detector_law bench, which prints the preamp current and its sink's
       voltage at every corner, and the function bench
   * - V6
     - The divider's MIM share and a weak-inversion detector law put the
       estimate -1.55 dB off at slow_hot with cap low.
     - serious
     - Open. The divider's shunt is about 70% oxide against the plan's 95%,
       and the follower's secant exponent is 1.866 to 1.966 over the CI
       corners (detector_law bench, clean-clone run of bfdd4cf).
       The capacitor corner's share is measured by ``make cap-term`` against
       the tt_low crossing (Design notes).
     - estimate at tt with the passives low and high (``doc/crossings.rst``),
       the detector_law bench's secant exponent at every corner
   * - V7
     - The first cut's excess noise factor at slow_hot was 1.94 times that at
       tt, so 3.6 dB at tt would give 5.45 dB there.
     - serious
     - Noise figure of 3.2 dB or less at tt is the aim on the extracted core.
     - noise_figure row at every corner, and at fs_hot in
       ``doc/crossings.rst``
   * - V8
     - At ss, 120 C, 1.62 V with the passives high the no-tone reading still
       drifted at 250 ns in 3 of 8 seeds.
     - moderate
     - The estimate bench holds each reading for 1 us and fails a reading that
       still drifts.
     - estimate bench (``settle_ns``), ``tests/test_estimate.py``, the
       crossings
   * - V9
     - The detector law constant came from a deck outside CI with VDB held
       10 mV away from the circuit's.
     - moderate
     - The detector_law bench runs in ``signoff/lna.toml`` at every corner, and
       K and p are taken from CI's tt runs.
     - detector_law bench, ``frontend/estimate.py``
   * - V10
     - Crossing figures from scratch decks disagreed with signoff's own corner
       set-up (4.79 dB against 4.38 dB of noise figure).
     - moderate
     - The crossings are corners of ``crossings/crossings.toml``, which
       includes ``signoff/lna.toml``.
     - ``make crossings`` and its generated ``doc/crossings.rst``
   * - V11
     - The locked estimate row drew its seeds at tt alone.
     - moderate
     - The locked row names all four corners.
     - gain_estimate row
   * - V12
     - M2's deep n-well had no port, so the drawn cell would leave it floating.
     - minor
     - rf_pair has a vdd port for the deep n-well.
     - LVS of rf_pair in ``signoff/rf_pair.toml``
   * - V13
     - The stability bench kept its own copy of the VG1 ladder leg.
     - minor
     - The ladder is the subcircuit bias_ladder, which ztc_bias and the
       stability bench both use.
     - stability bench
   * - W1
     - M1 and M2's gates were 5 um fingers of L = 0.18 with one contact each,
       16 to 19 ohm a device, which no bench simulated; 19 ohm on each gate
       takes NF at slow_hot from 4.58 to 5.18 dB.
     - serious
     - 64 fingers of 2.5 um a device, contacted at both ends, 2.45 ohm a
       device. lna_core carries it as rgate1 and rgate2, and the model as
       series gate resistors with their noise. NF is 2.79 dB at tt and
       4.39 dB at slow_hot on the merged design. The 2.5 um fingers moved the
       ZTC windows up, so the VG1 tap went from 0.894 to 0.953 V (Design
       notes, Narrow fingers move the bias).
     - ``tests/test_gate_resistance.py`` (recomputes the resistance from
       ``layout/core.tcl``), noise_figure row at every corner, the crossings
       in ``doc/crossings.rst``
   * - W2
     - The output L-match of the specification was not built; the load got
       i^2 x 13.9 ohm of the drain current against i^2 R_d / 4.
     - moderate
     - Series MIM to RFOUT and shunt coil at the drain from a 175 ohm drain,
       a 254 ohm res_high_po carrying the rest of its conductance (Design
       notes, Output match).
     - sparams bench (s21, s11, s22, rf_stability rows) at every corner
   * - W3
     - The L-match's shunt coil carries its Q fall into the gain: about
       2.69 dB of gain change at tt by hand at a 150 ohm drain.
     - serious
     - The middle-node bypass went from 3.1 to 1.5 pF, whose degeneration of
       M2 pays for the match coil's 0.52 dB. Gain change 2.31 dB at tt, split
       with each coil's Q frozen (Design notes, Output match).
     - gain_tempco row, tempco runs with ``tempco=0`` on the coils
   * - W4
     - The replica copies that set the supply current and VG2 were not drawn.
     - serious
     - Six 2.5 um fingers of each device in the rows of rf_pair, with their
       own end dummies; replica_mirror keeps its load, switch and wiring. The
       measured ratio is 9.79 to 11.16 over the corners against 10.67 drawn
       (Design notes, Drawn core).
     - LVS of rf_pair in ``signoff/rf_pair.toml``, the ztc bench's
       replica_ratio, supply_tempco and ztc rows
   * - W5
     - Magic's extraction carried about 28 um2 of junction on rfin and 32 um2
       on the divider's node n that are not drawn.
     - moderate
     - ``make junctions`` sets each net's junction to the drawn diffusion,
       measured in the GDS, and the configurations simulate that netlist
       through ``extracted``. It is worth up to 2.4 dB of S11 and 2.0 to 2.9%
       of the divider (Design notes, Junction area of the extracted leaves).
     - ``tests/test_junctions.py``, LVS and extraction of rf_pair and
       injector_caps
   * - W6
     - 3.2 dB of NF at tt scales to 5.05 dB at slow_hot and 5.20 dB at the fs
       hot crossing on the drawn core.
     - moderate
     - NF at tt is 2.79 dB with the gate resistance; 4.39 dB at slow_hot and
       4.38 dB at fs_hot (``make crossings`` on this design).
     - noise_figure row at every corner, ``doc/crossings.rst``
   * - W11
     - The estimate's error table left out the LNA's compression of the tone,
       and the offset and law lines were worked at a centre the text did not
       fix.
     - moderate
     - The estimate bench holds both readings at the full tone and 10 dB
       lower in every run and prints the estimate at both and their
       difference (``compression_db``), at every corner. The substitution
       table carries the lower tone as a term. The error budget itself is
       the detector's redesign, still open.
     - estimate bench at every corner (``estimate_low_db``,
       ``compression_db``), ``doc/substitutions.rst``
   * - W12
     - The estimate at slow_hot had an unexplained systematic part, and the
       readings were taken at a step that was not shown converged.
     - serious
     - The terms were found by substitution at tt and slow_hot (Design notes,
       Error of the gain estimate by term): the path switches were the
       largest, 0.98 dB, and 0.30 dB is left with every part ideal on the
       sized paths. The reading decks run at reltol 1e-4 with KLU, where
       halving the 20 ps step moves the estimate by 0.015 dB at tt and
       0.003 dB at slow_hot. The offset's share waits for the detector's
       redesign.
     - ``make substitutions``, the step runs in the Design notes (Reading
       tolerance and step), gain_estimate row, ``tests/test_estimate.py``
       (the reading decks' step and tolerance)
   * - W13
     - CI did not fit a two-core machine: 202 CPU minutes, 122 of them in
       the estimate bench.
     - serious
     - 300 ns holds, only the figures' nodes saved, parallel extracted
       fingers merged into one instance, and KLU. The whole CI's CPU time
       is measured with ``time`` on the clean-clone run and written in the
       README beside it.
     - README (Results), the clean-clone run it names
   * - W14
     - The estimate's systematic error at low supply and 120 C sat in the
       test paths: from tt to ss, 120 C, 1.62 V, path A gave -0.63 dB,
       path T -0.43 dB and path B +0.57 dB.
     - serious
     - Path A and T switches widened to w = 48 and 80, their shunts to 16
       and 32, path B's to 64, C_N drawn as one 16-finger device (Design
       notes, Test paths sized). Paths A and T now move 0.048 and 0.045 dB
       over the CI corners and the reading ratio 0.082 dB. Path B still
       moves 0.190 dB against the 0.05 dB aim, from the junctions on n and m,
       and stays in ``signoff/pending``. S21 with TEST high is printed
       beside the normal-mode S21 at every corner.
     - paths bench at every corner, estimate bench (``s21_test_db``),
       ``tests/test_paths.py``, ``doc/substitutions.rst``
   * - D1
     - On a4f8ec8, seeds with the widest detector offsets, -2.95 to
       +3.35 mV over 100, missed the estimate by up to 2.5 dB.
     - serious
     - Tone at -4 dBm, C_T doubled, four-times replica, longer sinks
       (Design notes).
     - detector_offset row, ``make seeds``
