Design notes
============

These notes keep the failures met while the front end was designed, each with
its cause and the fix, and the reasoning behind the chosen bias and output
match. Every figure names the bench and corner that produced it, from
``signoff sim signoff/lna.toml BENCH --corner CORNER`` unless a scratch run is
named. Figures are from the schematic unless they are marked extracted.

Choice of bias
--------------

M1 and M2 are nfet_01v8 with L = 0.18 um, 64 fingers of 2.5 um each, and run
at the same current density. M2 sits in an isolated p-well tied to its source.
The ztc bench finds each device's ZTC point for drain current and for
transconductance as the crossing of its -20 C and 120 C curves. M1 is swept in
applied gate voltage with a copy of the 8.9 nH input coil in its source leg,
so the coil's DC drop is part of the curve. M2 is swept in its own VGS.

=======  ================  ================  ===================  ===========
Device   ZTC for gm (V)    ZTC for Id (V)    In-circuit bias (V)  Margin (mV)
=======  ================  ================  ===================  ===========
M1       0.832             1.019             VG1 = 0.948          70.4
M2       0.857             1.062             VGS2 = 0.881         24.0
=======  ================  ================  ===================  ===========

(ztc bench at tt on the extracted rf_pair, commit 2653669.) Between the two
points the current rises with temperature while gm at fixed current falls,
and the rising current is what holds gm2 against the falling mobility.
Moving VG1 up toward the Id point flattens the current but lets the gain
fall further with temperature, so gain change and current change trade
directly. The 2.5 um fingers widened both windows and moved them up by 40 to
90 mV against the 5 um fingers of the first drawing (Drawn core, Narrow
fingers move the bias), and the supply current change holds 15% only from
VG1 of about 0.94 V up. The VG1 tap now sits at 0.953 V (ladder bottom
resistor 162 um against 125 um), where the tempco bench at tt gives a gain
change of 2.31 dB (limit 2.5) and a supply current change of 13.5%
(limit 15), and the supply bench 9.93 mW (limit 11.5). The M2 margin is the
thinner one, because M2 has no body effect and its VGS sits 33 mV under
M1's.

========================  ========  ========  ========  ========
Ladder bottom resistor    145 um    150 um    156 um    162 um
========================  ========  ========  ========  ========
VG1 (V)                   0.926     0.933     0.941     0.948
M1, M2 margin (mV)        91, 10    85, 15    77, 20    70, 24
Gain change (dB)          1.96      2.03      2.11      2.19
Current change (%)        19.2      17.3      15.3      13.5
Power (mW)                8.82      9.17      9.56      9.93
========================  ========  ========  ========  ========

(ztc, tempco and supply benches at tt on the redrawn pair before the output
L-match was merged, each a scratch edit of the ladder on commit 716bd57 with the junction generator of cade5a2. The L-match adds about
0.12 dB to the gain change at 162 um.)

Failures and fixes
------------------

M2 below its transconductance ZTC point
  With L = 0.15 um, which gave about 0.5 dB better noise figure at slow_hot,
  M2's in-circuit VGS fell below its gm ZTC point, so its margin was
  negative. L = 0.18 um for both devices puts M2 37.3 mV inside (ztc bench,
  tt).

VG2 out of headroom with M2's body on VSS
  With M2's body at VSS the body effect raised its VGS enough that VG2 no
  longer fit under a 1.62 V supply. M2 now sits in an isolated p-well tied to
  its source, and the replica's M2 copy does the same. The deep n-well is
  tied to the vdd port of rf_pair. Magic extracts no device for the p-well to
  deep n-well junction, so that port connects to nothing inside the
  schematic either.

Gain target of 15 dB at tt
  Reaching the plan's 15 dB at tt cost gain flatness over temperature. The
  first cut settles at 14.2 dB at tt (sparams), which still leaves
  10.8 dB at slow_hot against the 9 dB limit.

OTA start-up slew limited
  The first symmetric OTA with a 40 uA tail took 169 ns to bring VG1 up in
  a scratch run with 5 pF of load. A 1:4 input pair with a matching 1:4
  mirror slews at four times the tail current and starts in 37 ns
  (stability bench, ``vg1_startup_ns``, tt).

OTA systematic offset
  Pair and mirror ratios drawn as one wide device against one narrow device
  gave -4 to -10 mV of offset, because the kit's threshold depends on total
  width. Repeated unit instances cut that to -1 to -6 mV. Once VG1 moved from
  0.80 to 0.897 V the unequal drain voltages gave -1.6 to -7.9 mV, and L =
  0.5 um pfets with the diode side drawn 10% narrower brought it to within
  3.6 mV at the four corners (stability bench, ``vg1_error_mv``).

Replica current off ratio
  With a w = 8 enable switch the replica's source dropped 34 mV against the
  core's 22 mV across its input coil, so the current ratio was 12.2 instead
  of 10.7 and the replica's middle node was 8 to 13 mV away from the core's.
  A w = 10 switch stands in for the coil's drop and brings the mismatch to
  within 2.6 mV at tt and 15 mV at fast_cold (scratch operating points).

Crossing decks at the wrong supply
  Scratch crossing decks made from signoff's run decks kept its trailing
  ``.param vdd`` line, so every case ran at 1.98 V. They were rebuilt with
  the header swapped in full, and the crossings below come from those.

Detector reading far below its budget
  The first detector, a follower in strong inversion behind a W = 16
  preamp that was almost off, read 1.15 mV at the centre level (scratch chain
  with a stand-in LNA, tt). A W = 60 preamp with a 1.5 kohm load, the
  follower at W = 20, L = 0.5 in weak inversion, and C_T and C_B2 at six
  units each brought it to 14 mV. The plan's 40 mV was not reached. At
  2.45 GHz the preamp's gain is only 3.5 to 4.5 with its gate held at VDB,
  and every width, load, cascode and follower shape we tried gained at most
  a factor of 1.5.

RF ripple on DET
  The hold cap alone left 1.6 mV peak to peak of 2.45 GHz on DET. A 5 kohm
  poly resistor between the follower and the pin, into the pin's 1 pF, cut it
  to 0.06 mV (same scratch chain).

Current sinks gated from VDB
  The sinks first took their gate from VDB. Their gate charge kicked VDB by
  7 mV at every enable, and the no-tone reading was still moving by 0.1 mV
  per 50 ns at 200 ns. A local diode reference for the sinks fixed that, and
  the no-tone reading then settled in about 80 ns (scratch).

Preamp enable kick through VDB
  When the detector is enabled the preamp's drain falls by about 1 V and
  pushes charge through its gate-drain overlap into DIN, which can only give
  it back through VDB's 41 kohm tap. VDB moved by 3.3 mV and recovered over
  about 130 ns, so the reading's tail was still outside its 1% band at
  306 ns (function bench, tt, ``settle_a1_ns``). A 9 fF MIM from the
  detector's inverted enable to DIN returns that charge at the same edge. The
  slowest reading now settles in 117 ns at tt, 164 ns at slow_hot, 153 ns at
  slow_cold and 118 ns at fast_cold (function bench, ``settle_ns``).

Divider ratio drifting with the passives
  The C_B2 branch loaded the divider node, so MIM caps made up a large share
  of its capacitance, and cap low at 120 C moved the A/B ratio by -0.72 dB.
  C_B1 raised to 12 units and C_N to 1.27 pF brought that to -0.44 dB
  (scratch chain, stand-in LNA).

Start-up figure measuring the RF burst
  The function bench first judged the supply current's start-up over 100 ns
  to 1.1 us while the RF input burst began at 600 ns. The burst's first
  cycles move the supply current by up to 1.4% for about 5 ns, so at
  slow_cold ``startup_ns`` read 505 ns although the current was within 0.14%
  of its final value by 200 ns. The burst now starts at 1.2 us and the
  start-up is judged over 100 ns to 1.2 us, longer than the 1000 ns limit.
  ``startup_ns`` reads 11 ns at tt, 11 ns at slow_hot, 34 ns at slow_cold
  and 10 ns at fast_cold (function bench), and ``tests/test_function.py``
  plants such a burst.

Gain estimate at slow_hot, first attempt
  With the first cut the estimate row is met at tt (0.56 dB worst of 8
  seeds), slow_cold (1.35 dB) and fast_cold (0.52 dB), and missed at
  slow_hot with 2.19 dB in two of eight seeds (estimate bench, 8 seeds, in
  the whole run that the README's table names). Of
  the error about -0.66 dB is systematic, mostly the injector's ratio at cap
  low and 120 C, and the rest is the detector's residual offset (1.9 mV worst
  of 8 seeds) acting on readings of only 2.4 to 8.3 mV, which differ because
  the LNA sits 2.2 dB under the 13 dB centre there. Subtracting a no-tone
  reading would bring every slow_hot seed to 0.94 to 0.99 dB, but it would
  make the tester's two readings three, so it was not taken. The row stays in
  ``signoff/pending``.

Gain estimate at slow_hot, second attempt
  A current-biased detector was built to hold the readings over corners.
  Three AC-coupled common-source stages, biased from a constant-gm reference
  through 20 kohm gate resistors, drove a 20 x 0.5 um follower and replica at
  40 uA, and the reference divider was made 95% oxide (C_N of 35 cells,
  7.7 pF, C_T one unit, C_B1 8 and C_B2 7 units). The oxide divider did what
  it was meant to: the passives' corner moved the estimate by +0.014 dB at tt
  with the passives low and -0.081 dB with them high. But it bounds reading
  B's level at DIN to about V(TONE) C_B1 / C_N, 4.5 mV at tt against 13 mV
  before, so the detector needs far more gain, and that gain still spread
  with process. The centre reading ran from 4.9 mV at slow_hot to 49.7 mV at
  fast_cold (detector_law bench), against the plan's 3:1. The offset stayed
  at -3.0 to +0.2 mV worst of 8 seeds, the slow_hot estimate was 3.19 dB
  with one seed void (reading A of -0.20 mV), and the readings at slow_cold
  settled in 274 to 279 ns against the 200 ns limit, a row the first cut
  met (estimate and function benches, schematic). The unbypassed bias node of
  the three stages first oscillated near 60 MHz at fast_cold, which a 1.5 pF
  bypass cured. Because this design missed the estimate by more than the
  first cut and broke the reading_settle rows, it was not kept. The first-cut
  detector and divider stay, with one change from this attempt: the path B
  switches are w=32, so their resistance is about 5% of C_B2's reactance and
  no longer moves the A/B ratio with process and temperature. In that
  attempt's divider the switches at w=4 and w=10 had moved the centre gain
  from 13.08 dB at tt to 12.25 dB at slow_hot, and at w=32 it read 12.97 and
  13.09 dB (seedless estimate runs, DIN phasors).

Gain estimate at slow_hot, third attempt
  The first-cut detector and divider were kept on the matched output, with
  the w=32 path B switches. In the clean-clone run of commit dec9065 on the four extracted
  leaves, 2 of 8 seeds at slow_hot were void, with reading A below zero
  (-0.35 mV against 1.47 mV for B), and the row also missed at slow_cold
  (3.82 dB) and fast_cold (1.23 dB). The matched output lowers RFOUT's swing
  and the drawn divider's shields add 97 fF on din, so reading A at slow_hot
  fell to 1.37 mV (function bench of the same run), under the detector's
  offset of up to 3.2 mV.

Gain estimate at slow_hot, fourth attempt
  The preamp became the output of a current mirror whose diode sits in
  ztc_bias (see Reading settling on the extracted core). In the clean-clone
  run of commit bfdd4cf no seed is void any more, the offset spread fell to
  -1.40 to +1.35 mV over the corners, and the estimate is met at tt
  (0.72 dB), slow_cold (0.91 dB) and fast_cold (1.05 dB). At slow_hot it
  still misses, 7.80 dB worst: the centre reading there is only 3.4 mV and
  reading A of seeds 3 and 7 is 0.69 and 0.25 mV, so offsets of -0.85 and
  -1.26 mV decide them (4.08 and 7.80 dB). The seed with the least offset
  reads 1.52 dB, which is the law and divider term. The row stays listed in
  ``signoff/pending`` with this figure.

Output match
------------

The output is an L-match from a 175 ohm drain to the 50 ohm port. A series
MIM (``xc_out``, 0.89 pF, -j73 ohm at 2.45 GHz) takes d2 to RFOUT, and a
shunt coil (``xl_load``, 5.24 nH) from vdd to d2 tunes out the drain
capacitance and the section's own reactance. With Q_m = sqrt(175/50 - 1) =
1.58, the MIM's reactance is Q_m times the port's 49 ohm, less the pad's own
-j5.6 ohm. M2 with its degenerated source looks back at about 2.1 kohm and
225 fF at 2.45 GHz (a scratch AC run into d2 at tt), and the coil carries
(Q_m + w C_d R_d) / Q_L, about 23% of the drain conductance at 27 C. A
254 ohm res_high_po across the drain (``xr_load``, w = 5.73 um) carries the
rest, and the 5.3 kohm poly on RFOUT (``xr_out``) still holds it at 0 V DC
for path T. The coil is drawn 5% above resonance, which shares the MIM
corner's S22 error about evenly between slow_hot (cap low) and fast_cold
(cap high).

Against the resistive termination that this replaces, the load now gets
i^2 R_d / 4 of the drain current i instead of i^2 x 13.9 ohm, 5 dB more at
175 ohm, of which S21 keeps 1.5 dB at tt. The coil's Q fall enters the gain,
so the middle-node bypass went from 3.1 to 1.5 pF (42 ohm under M2's source),
which degenerates M2 and flattens its gm over temperature, and the
interstage coil went from 13.3 to 13.5 nH to keep the gain peak at 2.42 GHz
at tt. A peak just under the band
centre moves up when hot, which also holds part of the gain.

==========================  =====  ========  =========  =========
L-match, R_d = 175 ohm      tt     slow_hot  slow_cold  fast_cold
==========================  =====  ========  =========  =========
S21 at 2.45 GHz (dB)        16.85  12.64     17.24      19.48
Worst S11 (dB)              -12.6  -16.5     -13.8      -9.71
Worst S22 (dB)              -21.3  -13.7     -14.9      -13.0
Least mu (at 0.1 GHz)       1.019  1.022     1.018      1.017
Worst noise figure (dB)     2.93   4.63      2.66       2.05
==========================  =====  ========  =========  =========

(``signoff sim signoff/lna.toml sparams noise --corner C`` on commit
c04203b, with rf_pair, bias_ota, injector_caps and envelope_detector
extracted and lna_core itself a schematic.) At tt the tempco bench gives a
gain change of 2.32 dB and a supply current change of 9.5%, the supply bench
7.83 mW, and the ztc bench margins of 35.5 mV for both devices (``signoff
sim signoff/lna.toml tempco supply ztc --corner tt``, same commit). The S21 peak
is at 2.42 GHz at tt and 2.52 GHz at slow_hot.

The gain change splits as follows (tempco bench at tt, scratch runs with the
coil parameter ``tempco=0``, each restored afterwards).

==========================  ================  =====================
Coil Q held at 27 C         Gain change (dB)  Term (dB)
==========================  ================  =====================
none                        2.316
``xl_load``                 1.784             match coil, 0.53
``xl_mid``                  1.527             interstage coil, 0.79
``xl_load`` and ``xl_mid``  0.991             the rest, 0.99
==========================  ================  =====================

The match coil's 0.53 dB is above the plan's 0.3 dB for the output term. The
degeneration pays for it: with the resistive termination of commit 3a2df45
the same split gave 0.07 dB for the load coil and 2.13 dB for everything
else, and everything else is now 1.78 dB.

Choice of the drain resistance
  The plan takes the highest drain resistance at which the gain change holds
  2.35 dB. With the 3.1 pF bypass even 75 ohm did not (L-match with the
  3.1 pF bypass, below). Once the
  bypass is cut, every drain from 150 to 200 ohm holds the gain change, and
  at a fixed gain change of 2.30 dB they give the same S21 at slow_hot. What
  a higher drain costs is S11 at fast_cold, because the smaller bypass that
  pays for it lowers the common-gate input resistance, and S22, because the
  match Q rises against the MIM corner. Above 175 ohm S11 at fast_cold
  leaves the plan's -9.5 dB, so 175 ohm is the drain we kept.

  =========  ===============  ===========  =================  ==================  ==============
  R_d (ohm)  C_mid side (um)  S21 tt (dB)  S21 slow_hot (dB)  S11 fast_cold (dB)  Worst S22 (dB)
  =========  ===============  ===========  =================  ==================  ==============
  150        28.6             16.67        12.46              -9.95               -14.1
  175        27.2             16.71        12.51              -9.67               -13.1
  200        25.9             16.68        12.49              -9.43               -12.3
  =========  ===============  ===========  =================  ==================  ==============

  (Schematic scratch runs of lna_core on the extracted leaves. Each has the
  side of the square bypass MIM, C_mid, set for a gain change of 2.30 dB at
  tt, the load coil 5% above resonance and the peak at 2.42 GHz. The kept
  design has a 27.5 um side, for 2.32 dB.)

Retuning after a redraw
  Capacitance added to d1 or d2 by a redraw of rf_pair detunes the coils.
  0.5 nH on the load coil is worth about 80 fF at d2, and 0.5 nH on the
  interstage coil about 12 fF at d1, so d1 is the node to watch. S22 at
  slow_hot is the most sensitive figure. Each row below changes one coil by
  0.5 nH from the kept design (sparams bench, schematic scratch runs; the
  sweep has 10 MHz steps, so a peak is good to 10 MHz). A retune sets the
  peak with ``xl_mid`` first and then shares S22 between slow_hot and
  fast_cold with ``xl_load``, which moves the peak too.

  ===============  ===========  =============  =================  =================
  Coil             S21 tt (dB)  Peak tt (GHz)  S21 slow_hot (dB)  S22 slow_hot (dB)
  ===============  ===========  =============  =================  =================
  kept             16.85        2.42           12.64              -13.7
  xl_load 4.74 nH  16.75        2.47           12.41              -11.0
  xl_load 5.74 nH  16.85        2.39           12.75              -15.0
  xl_mid 13.0 nH   16.91        2.46           12.63              -13.5
  xl_mid 14.0 nH   16.76        2.39           12.61              -13.8
  ===============  ===========  =============  =================  =================

Linearity and headroom
  IIP3 at tt is -9.53 dBm against -14.65 dBm with the resistive termination
  (linearity bench at tt, commit c04203b against 3a2df45). The gain is M2's
  degeneration: with the 3.1 pF bypass put back, the L-match gives
  -14.20 dBm (schematic scratch run). The model bench at tt on c04203b reads
  -12.90 dBm for the same circuit and agrees with the transistor S21 within
  0.07 dB. The drain's DC level at slow_cold is 1.610 V, and one
  M2 finger of the extracted rf_pair has VDS = 1.000 V against VDSAT =
  0.094 V, so 0.91 V is left. A -30 dBm tone from the 50 ohm source swings
  d2 by 0.131 V peak and RFOUT by 0.075 V peak, against 0.062 and 0.060 V
  with the resistive termination (scratch operating point and 40 ns
  transient at a 2 ps step from the slow_cold sparams deck, read over the
  last 6 ns). The swing that reaches the detector through path T rises with
  RFOUT, 2.0 dB at slow_cold.

Gain estimate on the L-match
  The estimate bench at tt with 8 seeds (commit c04203b) reads A at 12.4 to
  16.7 mV, against 9.70 mV on the resistive termination, and its k_db is
  12.18 to 13.90 dB with a mean of 13.07 dB. The estimate's constant is still
  the 13.49 dB taken on the resistive termination. The reading ratio rose
  about 0.4 dB more than S21 did (the cause was not separated; RFOUT now
  has the L-match behind it as the tap's source), so the worst error at tt is
  1.62 dB against the 1.5 dB limit. On the merged design (redrawn pair,
  VG1 at 0.953 V) the detector_law bench at tt gives p = 2.042 against the
  1.931 taken on commit 77d5140, and with that p the 8 seeds at tt give k_db
  of 13.07 to 13.84 dB, mean 13.48 dB, and errors of 0.34 to 0.73 dB
  (``signoff sim signoff/lna.toml detector_law estimate --corner tt
  --samples 8`` on commit de6e0de). K and p in ``frontend/estimate.py`` are
  now 13.48 dB and 2.042. The other corners were not run outside the whole
  run.

On the redrawn pair
  The L-match was designed on the first drawn pair (5 um fingers) at VG1 =
  0.894 V. It was kept unchanged when the redrawn pair (Drawn core, Short
  gate fingers and drawn replica copies) and the raised VG1 tap (Choice of
  bias) were merged, since the retune figures above showed the coils within
  one step of their best. The gain peak sits at 2.37 GHz at tt, 2.45 GHz at
  slow_hot and 2.34 GHz at fast_cold.

  ==========================  =====  ========  =========  =========
  Merged design               tt     slow_hot  slow_cold  fast_cold
  ==========================  =====  ========  =========  =========
  S21 at 2.45 GHz (dB)        15.50  11.84     16.27      17.29
  Worst S11 (dB)              -12.0  -15.2     -12.9      -8.42
  Worst S22 (dB)              -18.3  -13.9     -14.4      -12.7
  Least mu (at 0.1 GHz)       1.019  1.022     1.018      1.017
  Worst noise figure (dB)     2.79   4.39      2.60       1.90
  ==========================  =====  ========  =========  =========

  (``signoff sim signoff/lna.toml sparams noise --corner C`` on commit
  1437534, slow_cold on 2653669, before the d1 and s1 straps were widened,
  which moved the other corners by 0.05 dB or less.) The
  tempco bench at tt gives a gain change of 2.31 dB and a supply current
  change of 13.5%, the supply bench 9.93 mW, and IIP3 at tt is -5.34 dBm
  (linearity bench on commit 27f7bcb), so the stretch row of -10 dBm is met for the first
  time. Frozen one at a time, the match coil takes 0.52 dB of the gain
  change, the interstage coil 0.76 dB and the rest 1.02 dB (tempco bench at
  tt with ``tempco=0`` on ``xl_load``, ``xl_mid`` and both, scratch edits of
  commit 1437534). S21 at slow_hot misses the plan's aim of 12.5 dB by
  0.7 dB, and S11 at fast_cold keeps only 0.42 dB to its -8 dB limit.

Input coil for S11 at fast_cold
  The input looks capacitive on the merged design, 32.8 - j25.4 ohm at
  2.45 GHz at fast_cold and 35.5 - j13.7 ohm at tt. A smaller input coil
  tunes it out (S11 at fast_cold -8.74, -8.97, -9.18 and -9.65 dB at 8.0,
  7.5, 7.2 and 6.5 nH against -8.46 dB at 8.9 nH), but its DC resistance is
  part of M1's bias and the replica's switch copies its drop. At 7.5 nH the
  replica ratio moved from 10.69 to 11.12 and the current change rose from
  13.5 to 14.4%, and at 6.5 nH the current change reached 15.1%, over its
  limit (sparams at fast_cold, tempco and ztc at tt, scratch edits of
  commit 1437534 and of 2653669). The 8.9 nH coil is kept and S11 at
  fast_cold stays at -8.42 dB.

Earlier outputs
~~~~~~~~~~~~~~~

The first cut's output looked into 4.0 + j30.8 ohm at 2.45 GHz, so S22 was
about -1 dB and S21 peaked near 2.1 GHz. The plan then asked for a drain near
500 ohm, carried mostly by poly, behind a reactive L-match. We built that and
found that a matched 500 ohm drain gives about 10 dB more S21 than the gain
budget assumed. The output therefore became resistive. That design had a
47 ohm res_high_po across a 12 nH load coil, setting the drain near 43 ohm,
and a 6 ohm series res_high_po behind a 9.8 pF DC block. Once rf_pair was
drawn the drain resistor went to 56 ohm and the series resistor was dropped
(Drawn core, below), so the drain resistor alone looked back close to 50 ohm
through the block. The coil carried about 2% of the drain conductance, so
its Q fall stayed out of the gain, and no coil sat in the signal path. The
interstage coil went from 13.8 to 14.1 nH, which put the gain peak at
2.45 GHz at tt.

==========================  =====  ========  =========  =========
Schematic, 47 + 6 ohm pad   tt     slow_hot  slow_cold  fast_cold
==========================  =====  ========  =========  =========
S21 at 2.45 GHz (dB)        14.92  10.63     15.21      17.87
Worst S22 (dB)              -16.3  -16.1     -16.1      -14.8
Worst S11 (dB)              -14.1  -18.8     -15.2      -10.8
Least mu                    1.074  1.069     1.086      1.085
Worst noise figure (dB)     2.89   4.59      2.62       2.01
==========================  =====  ========  =========  =========

At tt the tempco bench gave a gain change of 2.155 dB and a supply current
change of 10.9%. Run once with the load coil's Q held at its 27 C value
(coil parameter ``tempco=0`` on ``xl_load``, then restored), the gain change
was 2.086 dB, so the output term was only 0.07 dB. On the intermediate design
the same split gave 1.08 dB for the interstage coil, 0.43 dB for the input
coil and 0.88 dB for everything else. The 56 ohm termination on the drawn
pair (commit 3a2df45) gave 2.20 dB of gain change and the linearity bench an
IIP3 of -14.65 dBm at tt. On the schematic core, IIP3 at tt had fallen from
-13.3 to -15.4 dBm when the resistive output came in, and would have been
-17.0 dBm with the old 5 pF bypass.

Several attempts failed on the way.

L-match at a 500 ohm drain
  The first cut's series-C, shunt-L match can't present 50 ohm to a resonant
  500 ohm drain, because its real part seen from the drain is at most 50 ohm.
  A shunt-C, series-L match on a 1.4 kohm poly load was tuned to 50.5 + j1.0
  ohm at tt and gave S21 of 24.8 dB with S22 of -17.6 dB. S22 fell to
  -8.45 dB at slow_hot and -7.54 dB at fast_cold, S11 to -6.99 dB at
  fast_cold, and the gain change was 3.53 dB, of which the series coil's Q
  fall alone was 0.76 dB (scratch tempco at tt). This was the first S22
  attempt.

Gain shed at M2's gate
  A 1.8 pF MIM from M2's gate to VSS, dividing against the coupling cap,
  brought S21 to 15.98 dB at tt, but the noise figure rose to 3.37 dB at tt
  and 5.76 dB at slow_hot and the gain change reached 4.09 dB. The MIM corner
  also moved the gain peak to 2.53 and 2.35 GHz. The divider was dropped
  (first gain-change attempt).

Lower interstage resistor
  Cutting the interstage poly from 7 to 1.3 kohm bought only 2.1 dB of S21,
  because the interstage is mostly loaded by M1's output and M2's input. At
  1.8 kohm with a resistive output the gain change was 2.48 dB but the noise
  figure was 4.81 dB at slow_hot. The 7 kohm poly was kept.

Coil in the output match
  An L-match from a 29 ohm drain (9.2 pF series MIM, 3.2 nH shunt coil at the
  port) held S22 at -23 dB or better, but the gain change was 2.80 dB with the
  shunt coil's Q fall worth 0.24 dB (second gain-change attempt). A poly
  L-pad in place of the coil gave 2.53 dB, and a 3.7 kohm interstage then
  2.46 dB (third attempt, limit met, 2.2 dB aim missed).

Pad reactance
  With a 5 pF DC block the pad looked back -j23 ohm. Shortening the load
  coil to cancel it went as far as 2.6 nH and raised the gain change to
  2.87 dB. A 9.8 pF block with a 12 to 15 nH coil brought S22 to -14.8 dB or
  better at every corner.

VG1 tap
  Lowering VG1 by about 13 mV cut the gain change to 2.24 dB but raised the
  current change to 27.8%, and a 5 mV step gave 2.42 dB and 11.9%. The tap
  was left where it was.

Middle-node bypass
  Going from 5 pF to 3.1 pF leaves about 21 ohm under M2's source, which
  flattens M2's gm over temperature. The gain change fell from 2.54 to
  2.155 dB (fourth attempt, aim met), the noise figure at slow_hot rose from
  4.52 to 4.59 dB, and S21 fell 2.1 dB, which the pad gives back. At 2.4 pF
  S11 reached -9.38 dB at fast_cold.

L-match with the 3.1 pF bypass
  The first L-matches on the drawn pair kept the 3.1 pF bypass and the
  13.3 nH interstage coil, with the section designed for M2's 1.08 mS and
  335 fF at d2. Each matched (S22 -24 to -31 dB at tt) but missed the gain
  change (tempco and sparams benches at tt, schematic scratch runs).

  ==========  =========  ================  ======================
  R_d (ohm)   S21 (dB)   Gain change (dB)  Match coil's share (dB)
  ==========  =========  ================  ======================
  75          17.13      2.49
  100         18.38      2.62              0.38
  150         20.15      2.88              0.54
  ==========  =========  ================  ======================

  The match coil carries about 1.5 mS at any drain from 75 to 150 ohm,
  since Q_m / R_d hardly changes there, while the poly that the resistive
  termination used as a +0.26 dB compensation shrinks with a higher drain.

Interstage and coupling cap as the recovery
  At R_d = 100 ohm a 14.3 nH interstage coil cut the gain change by 0.08 dB
  but put the gain peak at 2.33 GHz, out of the band, and S11 at tt to
  -13.9 dB. A larger coupling cap (22 um in place of 14.6 um) cut it by
  0.24 dB, mostly by lowering the peak to 2.28 GHz. Retuned to a 2.36 GHz
  peak with a 12.3 nH coil, it gave 0.15 dB. At a fixed gain
  change of 2.30 dB and R_d = 200 ohm, coupling caps of 12, 14.6 and 18 um
  gave S21 at slow_hot of 11.56, 12.49 and 13.20 dB against S11 at fast_cold
  of -10.05, -9.43 and -8.82 dB, so the coupling cap only trades one for the
  other, and 14.6 um was kept. A 4.9 kohm interstage poly in place of 7.2 kohm
  changed the gain change by 0.01 dB, because the interstage coil's own loss
  (about 2 kohm in parallel) dominates that tank, and it cost 0.03 dB of
  noise figure at tt (schematic scratch runs at R_d = 150 ohm).

Load coil on resonance
  With the coil exactly on resonance, S22 read -13.3 dB at slow_hot and
  -15.9 dB at fast_cold at R_d = 150 ohm, and 10% below it -10.6 dB at
  slow_hot. 10% above gave -15.2 and -12.7 dB and 0.05 dB less gain change,
  and 5% above shares the margin between the two corners (schematic scratch
  runs).

Drawn core
----------

layout/core.tcl draws the leaves from the kit's device generators, and every
row of ``signoff/lna.toml`` simulates the extracted leaves that exist (kind
models with a layout key and ``parasitics = "c"``). Each drawn leaf also has a
configuration of kind analog with one row on that leaf alone, which the
``signoff run`` of CI judges with DRC, LVS and extraction.

=============  ================  ===========  ===================================
Leaf           Size or area      Wiring (fF)  Row of its own configuration
=============  ================  ===========  ===================================
rf_pair        2245.2 um2        409.0        gm1 at its bias, at least 30 mS
bias_ota       29.80 x 38.71 um  120.9        offset from the tap, at most 5 mV
injector_caps  9798 um2          682.6        divider figure, 9.156 to 11.777 mS
envelope_det.  5815 um2          277.2        centre reading, at least 5 mV
=============  ================  ===========  ===================================

(``signoff run signoff/LEAF.toml``.) M2's
isolated p-well can't share a well with M1, so the two can't be interdigitated
finger by finger. M1 is split into two rows of 32 fingers, one on each side of
M2's deep n-well, and M2 is one row of 64, so the two centroids coincide. M1's
nets leave below the rows and M2's above them, so no M1 net crosses M2.
In bias_ota the input pair is one lvt row laid out inn inn inp inn inn, and
the mirror load load diode load load, each with its odd device in the centre.

Drain coupled to gate in rf_pair
  The first extraction gave 12.27 dB of S21 at tt against 14.17 dB on the
  schematic. Removing one extracted capacitor at a time (scratch runs through
  a configuration outside ``signoff/``) showed that 7.8 fF from M2's drain to
  its gate cost 0.9 dB. It came from a metal2 gate strip beside the drain
  plate. The top gate bus now reaches metal2 only at the row end and the drain
  plates were lowered clear of it, which cut that capacitance to 4.7 fF.
  Moving M1's drain off metal4 and shortening d2's strap then brought S21 to
  12.77 dB at tt. The rest is about 0.76 fF between neighbouring 5 um stripes
  inside the generator's device, some 24 fF a device, which rerouting can't
  remove.

Interstage retuned for the drawn pair
  With the matched output of the section above and the drawn rf_pair, S21
  peaked at 2.35 GHz at tt and read 9.77 dB at slow_hot, because about 40 fF
  of layout capacitance sits on each drain. The interstage coil went from
  14.1 to 13.3 nH, which moved the peak to 2.42 GHz at tt and 2.45 GHz at
  slow_hot but bought only 0.08 dB there. The drain resistor then went from
  47 to 56 ohm and the 6 ohm series resistor was removed, which the output's
  S22 margin allowed. On the extracted rf_pair and bias_ota, S21 is 15.43,
  11.14, 15.67 and 18.37 dB at tt, slow_hot, slow_cold and fast_cold, worst
  S22 -14.5 dB, noise figure 2.84 dB at tt and 4.57 dB at slow_hot, least mu
  1.050, and the gain change at tt 2.19 dB.

Short gate fingers and drawn replica copies
  A 5 um finger of L = 0.18 contacted at one end is about 450 ohm, and the
  first drawing gave each device 16 to 19 ohm of gate that no bench saw. M1
  and M2 are now 64 fingers of 2.5 um each, with one licon at both ends of
  every finger. The kit's generator alternates the heads below L = 0.26
  because a 0.33 um head at the 0.48 um pitch leaves only 0.15 um of poly
  spacing. With ``min_allc 0`` it draws both heads, and ``min_effl 0.25``
  stretches the pitch to 0.54 um, which restores the 0.21 um spacing at the
  cost of 0.06 um more diffusion per stripe. Both DRC decks accept it as
  drawn by the generator. The replica copies are 3-finger sections of the
  same rows with their own end dummies, at the inner end of each M1 row and
  at each end of M2's row, so every copy sits in the environment of its
  device and the centroids stay at the cell's centre.

  ==========================  ==============================================
  rf_pair, commit 1885397     Value
  ==========================  ==============================================
  M1, M2                      64 fingers of 2.5 um, L = 0.18, pitch 0.54 um
  Replica copies              6 fingers of each, ratio 64/6 = 10.67
  Gate resistance             2.45 ohm a device (157.0 ohm a finger)
  M1's gate band              m2 of 1.0 um, doubled by m4 of 1.8 um
  Stack straps and bands      metal3, 1.6 um for d1 and s1, 1.45 um or more elsewhere
  Vias                        3 via cuts a stripe, 84 via2 cuts under d2
  Size, wiring                109.7 x 20.4 um, 404.8 fF (2245.2 um2 and
                              409.0 fF with the straps widened, commit 1437534)
  ==========================  ==============================================

  The finger resistance is a licon (152 ohm) and an mcon (9.3 ohm) at each
  end, 0.85 squares of head and stem poly at each end and 13.9 squares over
  the channel at 48.2 ohm per square, (202.4 / 2) + 669.4 / 12 = 157.0 ohm,
  or 2.45 ohm for 64 fingers (Magic's sky130A.tech extract section).
  ``frontend/gate_resistance.py`` recomputes it from the finger settings of
  layout/core.tcl and its test fails when lna_core's rgate1 and rgate2
  differ by more than 0.01 ohm. The metal that feeds the heads is not in the
  figure. Each row's two buses are joined at both ends, which leaves about
  0.2 ohm on M2, and M1's gate band reaches each half over 25 to 50 um, about
  0.5 ohm more if the port is taken at the middle (estimates from the sheet
  resistances, not simulated).

  The straps are sized from the average DC limits of the SKY130 technology
  LEF (layers met1 to via3, DCCURRENTDENSITY, given at Tj = 90 C): 2.8 mA/um
  for met1 and met2, 6.8 mA/um for met3, 0.29 mA a via and 0.48 mA a via2.
  Black's law with a current exponent of 2 and 0.9 eV takes them to a third
  at 120 C (0.93 and 2.27 mA/um, 0.097 and 0.16 mA a cut), which is our
  assumption, since no derating is published with them. The stack carries
  up to 4.5 mA, 2.25 mA in each half of M1 and each side of M2, so every
  metal3 strap and band of d1, s1, d2 and s2 was drawn 1.2 um wide or more
  (2.7 mA). With VG1 raised to 0.953 V (Choice of bias) the core carries
  about 5.3 mA at 120 C at tt (tempco bench, 5.83 mA of supply current less
  the replica and bias), 2.65 mA a half, so the d1 and s1 bands and the d1
  straps are now 1.6 um (3.6 mA), and the d1 and s1 horizontal plates over
  each M1 row are 1.45 um (3.3 mA). Each port is taken at the middle of its
  band. The d1 strap was 0.55 um of met3 for about 1.75 mA before,
  3.2 mA/um. Each drain or source stripe carries two fingers, 0.17 mA at
  5.3 mA, through three via cuts (0.29 mA), and
  M2's drain plate reaches metal3 through 84 via2 cuts, 54 uA each.

  The replica's current against the core's stack current, from the
  operating point of the ztc bench on the extracted pair with VG1 at
  0.953 V (tt on commit 2653669, the other corners on 27f7bcb, which differ
  only in the model bench and the estimate's constants):

  ==========  =============  ================  =====
  Corner      Core (mA)      Replica (mA)      Ratio
  ==========  =============  ================  =====
  tt          4.973          0.4651            10.69
  slow_hot    4.376          0.4014            10.90
  slow_cold   3.533          0.3166            11.16
  fast_cold   6.323          0.6458            9.79
  ==========  =============  ================  =====

  The drawn ratio is 10.67, and the measured one spans 9.79 to 11.16 over
  the corners, as it did at the first bias (9.86 to 11.07, commit 1885397).
  Its cause was not separated. The copies sit at other drain voltages than
  the core (the replica M2 is a diode, and the core's M2 has 1.06 to 1.26 V
  across it), and the enable switch copies the input coil's drop only
  approximately. The core's 6.32 mA at fast_cold is at -20 C, where the
  straps' limit is higher than at 120 C.

Narrow fingers move the bias
  On the extracted pair of commit 1885397 gm1 at VG1 = 0.897 V is 29.80 mS
  at slow_hot against the 30 mS of rf_pair's own row (34.07 mS at tt, 44.56
  at fast_cold), where the 5 um fingers gave 33.27 mS. The kit's model gives
  a 2.5 um finger about 10% less gm at the same gate voltage: 64 separate
  2.5 um fingers in a scratch schematic read the same 29.80 mS, 64 of 2.6 um
  31.14 mS, and 66 of 2.5 um 30.74 mS (rf_pair_gm bench, slow_hot). The ZTC
  points move up with it. The ztc bench at tt puts M1's between 0.828 and
  1.015 V and M2's between 0.861 and 1.066 V, so VGS2 = 0.850 V sits 10.7 mV
  below M2's window while M1 has 65.7 mV, and the supply current now moves
  29.3% over temperature against 15% (tempco bench). At slow_hot M2 is
  50.1 mV outside, and at slow_cold 28.0 mV. S21 falls by 1.3 to 2.7 dB,
  and the gain peak moves from 2.42 to 2.34 GHz at tt: d1 carries 68.7 fF of
  wiring against 50.7 fF, and d2 to g2 is 10.6 fF against 4.7 fF. The
  figures below are from ``signoff sim`` on the extracted leaves, before on
  commit 3a2df45 (5 um fingers) and after on commit 1885397.

  =========================  =====  ========  =========  =========
  Extracted pair             tt     slow_hot  slow_cold  fast_cold
  =========================  =====  ========  =========  =========
  S21 at 2.45 GHz (dB)       13.18  9.74      13.13      15.54
  S21 before (dB)            15.33  11.07     15.61      18.25
  S21 peak (GHz)             2.34   2.35      2.27       2.35
  S21 peak before (GHz)      2.42   2.45      2.37       2.39
  Worst noise figure (dB)    3.09   4.81      3.08       2.03
  Worst S11 (dB)             -17.0  -20.1     -18.6      -11.6
  Worst S22 (dB)             -16.1  -16.1     -16.6      -14.6
  =========================  =====  ========  =========  =========

  At tt the tempco bench gave a gain change of 1.59 dB and a supply current
  change of 29.3%, the supply bench 7.29 mW, and the ztc margins were
  65.7 mV for M1 and -10.7 mV for M2 (35.5 mV each before), so ztc_m2 and
  supply_tempco failed. The windows are a property of the kit's model at
  2.5 um: at VDS = 0.7 V and tt a scratch sweep of one device per finger
  width put the points at 0.856 and 1.058 V for 2.5 um, 0.866 and 1.064 V
  for 3 um, 0.844 and 1.018 V for 4 um and 0.820 and 0.974 V for 5 um, and
  no finger both inside the 5 um bin and under 3 ohm of gate fits (a 5 um
  finger contacted at both ends is 5.9 ohm a device). The fix is in the
  bias: the VG1 tap rose from 0.894 to 0.953 V (Choice of bias), and
  rf_pair's own gm row now measures M1 at that bias, 0.948 V on the gate,
  34 mV on the source and 0.59 V on the drain, where the schematic reads
  33.5 mS at slow_hot and the 30 mS limit still sits 10% under it. The
  planted ladder fault now swaps the digits of the top resistor (24 um
  against 42 um), which lifts VG1 to 1.038 V, past M1's Id point (ztc bench
  at tt with the patch applied, M1 margin -18.1 mV).

Isolated p-well left floating
  The first LVS of the redrawn pair found M2's p-well as a net of its own.
  The kit's guard ring has only local interconnect on its top side, and the
  via stack that ties the well to s2 there stood on it without an mcon. An
  mcon under each stack fixed it.

Via enclosures at the short rows
  Magic reported 1288 via1 enclosure errors (via.5a, via.4a) where the
  0.26 um via1 of a drain or source sits on the generator's 0.23 um stripe,
  and KLayout 14 via.5a and 13 m2.5 errors at the 0.3 um via1 that joins a
  row's top gate bus to its end strap. A 0.26 um metal1 patch over each
  stripe via and 0.4 um pads around the end vias cleared both, and a metal2
  strap that joins M2's gate buses above the row was moved onto those pads
  after it came within 0.1 um of them.

injector_caps
  The 28 MIM units of 4 x 4 um sit in a 7 by 4 common-centroid array inside
  a ring of 26 dummy units, each dummy with both plates on vss, and every
  group's centroid is at the array's centre. Every unit has its own track,
  with vss shields between tracks, buses and rows, and C_N, one nfet of 16
  fingers, sits in a row inside a p-tap ring below the array (16 separate
  cells until the test paths were sized, see Test paths sized). A first drawing, made for the
  divider of the second estimate attempt, had no shields. Its tracks coupled
  n to din by 11.9 fF and tone to m by 7.5 fF, and the divider read 7% low.
  Tone to m matters most, because it reaches din through C_B2 while the shunt
  switch holds m, and at 1.5 fF it moved k_db by 0.6 dB. The shields and a
  metal1 crossing under a vss plate brought it to 0.54 fF. The drawn divider
  reads 10.4 to 10.7% above the schematic at tt, slow_hot and fast_cold with
  C_N's junctions at the drawn figure (``injector_ratio`` bench, see the
  junction note below), and read 12.6 to 14.0% above it on Magic's own
  netlist. About 210 fF of shield wiring at n and m makes 10.4 to 11.5%, and
  the fringe from each unit's plates to its tracks takes some of it back.
  The shift moves by only 0.3% between corners, so K absorbs it, and the row
  of ``signoff/injector_caps.toml`` spans 2% under the lowest schematic
  figure to 16% over the highest. The shields also load din
  with 97 fF, which lowers reading A from 18.0 to 11.6 mV and reading B from
  12.1 to 7.5 mV at tt (seedless estimate runs). Wider track and bus pitches
  saved only 3 to 5 fF and were not kept.

Junction area of the extracted leaves
  Magic writes each finger of a drawn device as a transistor of its own, with
  its share of source and drain. Where one transistor has both its source
  and its drain on a net, as a shorted dummy or a C_N cell has, Magic also
  puts that net's whole diffusion on it, so the diffusion is counted twice.
  The table sums as and ad, and ps and pd, over the transistors on each net
  of Magic's netlist, against the source and drain diffusion of that net in
  the GDS (``make junctions`` prints both). Magic writes every transistor
  without nf (w = 5 in rf_pair, 6.9 in C_N), and BSIM4 reads as and ad as
  whole-device figures for any nf, so the sums need no nf factor.

  =================  =========  ===========  ===========  ===========  ===========
  Net                Terminals  Magic's      Magic's      Drawn        Drawn
                                area (um2)   perimeter    area (um2)   perimeter
                                             (um)                      (um)
  =================  =========  ===========  ===========  ===========  ===========
  rf_pair s1 (rfin)  40         61.35        434.54       32.90        233.16
  rf_pair s2         36         54.68        386.87       28.45        201.38
  rf_pair d1         32         24.00        169.60       24.00        169.60
  rf_pair d2         32         24.00        169.60       24.00        169.60
  injector_caps n    32         51.03        366.69       34.02        244.46
  =================  =========  ===========  ===========  ===========  ===========

  The drawn s1 includes the end dummies' diffusion, so it is larger than M1's
  source in the schematic (24.65 um2, 179.9 um). The model (permod = 1)
  takes each terminal's gate edge out of its perimeter and clips the rest at
  zero. With the tt model's zero-bias cjs and cjsws the excess is then about
  46 fF on s1, 38 fF of it area, and 55 fF on n, 43 fF of it area (a hand
  calculation on the two netlists, with C_N then drawn as 16 cells; the
  table's n row is the 16-finger device, 17.0 um2 over, not worked in fF).
  The excess on s2 lies between s2 and
  M2's body, which is s2 itself, so it loads nothing.

  ``make junctions`` corrects it. It takes Magic's netlist from ``signoff
  extract`` on a copy of each leaf's configuration without its ``extracted``
  key, because with the key set that command writes a copy of the project's
  own netlist. ``frontend/junctions.py`` then measures the diffusion of every
  labelled net in the GDS with KLayout and gives each MOSFET terminal on a
  net the share of that net's drawn area and perimeter that its width bears
  to all the gate edge on the net, so no terminal's perimeter falls below its
  own gate edge. Every capacitor and every other line stays as Magic wrote
  it. The generator stops on anything it can't account for: diffusion on a
  net without a label, a terminal on a net with no drawn diffusion of its
  type, drawn diffusion that no terminal touches, a net over two bulks that no deep n-well separates, a
  perimeter shorter than its gate edge, an instance whose m disagrees with
  the kit's own count (mult or mf), or a device it has no rule for. Identical
  parallel fingers of Magic's netlist (same nodes, model and sizes) are then
  merged into one instance with m and the kit's count, which takes rf_pair
  from 154 instances to 10 and injector_caps from 70 to 6 and leaves S21, NF
  and the readings at tt unchanged to the printed digit (estimate,
  sparams and noise at tt, seedless, before and after). A merged instance
  draws its mismatch once with the summed fingers' sigma, so the statistics
  hold but each seed's draw differs from the unmerged netlist. It names no device and counts none, so it follows rf_pair
  as drawn as long as every diffusion net carries a port label.
  ``signoff/lna.toml``, ``signoff/rf_pair.toml`` and
  ``signoff/injector_caps.toml`` name its output in build/junctions with
  ``extracted``. ``make layout`` removes that output, and ``make signoff``,
  the bench targets and the crossings build it first. On commit 9586c34,
  ``signoff run signoff/rf_pair.toml`` and ``signoff run
  signoff/injector_caps.toml`` pass on it (LVS, extraction with 198.4 and
  610.4 fF of wiring, DRC, each leaf's row, and rf_pair's fault).

  The correction is worth 0.2 to 2.4 dB of S11, 0.01 to 0.02 dB of S21 and
  up to 0.02 dB of noise figure, and takes 2.0 to 2.9% off the divider. The
  figures come from ``signoff sim signoff/lna.toml sparams noise --corner
  C`` and from ``signoff run signoff/injector_caps.toml`` (``injector_ratio``
  bench) on commit 9586c34, and from the same runs on copies of the two
  configurations without the ``extracted`` keys.

  ================================  ======  ========  =========  =========
  Figure and junctions              tt      slow_hot  slow_cold  fast_cold
  ================================  ======  ========  =========  =========
  S21 at 2.45 GHz (dB), Magic's     15.33   11.06     15.61      18.25
  S21 at 2.45 GHz (dB), drawn       15.35   11.08     15.63      18.27
  Worst S11 (dB), Magic's           -16.54  -21.02    -17.52     -12.49
  Worst S11 (dB), drawn             -17.17  -23.41    -18.77     -12.73
  Worst noise figure (dB), Magic's  2.925   4.651     2.660      2.044
  Worst noise figure (dB), drawn    2.915   4.630     2.641      2.039
  Divider (mS), Magic's             11.023  10.647               11.432
  Divider (mS), drawn               10.748  10.338               11.207
  ================================  ======  ========  =========  =========

  The divider's change reaches the gain estimate's constant K. In seedless
  estimate runs at tt (``signoff sim signoff/lna.toml estimate --corner tt
  --samples 0`` on 9586c34, and the same on the copy without the keys),
  reading B rises from 6.508 to 6.797 mV, k_db from 13.382 to 13.560 dB, and
  the estimate's error falls from 0.418 to 0.380 dB. The row's 8 seeds at tt
  on the drawn junctions give a mean k_db of 13.54 dB and errors of 0.32 to
  0.82 dB (the same command with the row's samples). The estimate's
  constants (13.49 dB, from commit 77d5140) were not taken again here.

  On the redrawn pair the replica's middle node rs2 is the drain of the M1
  copy on the substrate and the source of the M2 copy in M2's isolated
  p-well, one net over two bulks, which the generator first refused. It now
  splits an n diffusion by the deep n-well it sits in and names that part's
  bulk after the one net that the well's p-taps carry (s2 here), so each
  part goes to the terminals on that bulk. ``make junctions`` on commit
  1437534 prints, for the redrawn pair:

  =================  =========  ===========  ===========  ===========  ===========
  Net                Terminals  Magic's      Magic's      Drawn        Drawn
                                area (um2)   perimeter    area (um2)   perimeter
                                             (um)                      (um)
  =================  =========  ===========  ===========  ===========  ===========
  s1 (rfin)          72         65.18        417.14       33.85        217.08
  s2, in s2's well   68         61.39        391.61       31.33        200.06
  d1                 64         28.80        183.04       28.80        183.04
  d2, in s2's well   64         28.80        183.04       28.80        183.04
  rd2, in s2's well  10         8.83         57.06        5.23         34.18
  rs2, in s2's well  10         14.78        96.82        5.23         34.18
  rs2, substrate     10         3.60         22.88        5.23         34.18
  rs1                10         9.55         62.64        5.23         34.18
  =================  =========  ===========  ===========  ===========  ===========

  The injector_caps note first gave 3.7 to 6.0% of the divider to the
  doubled junction. That share came from a copy of Magic's netlist with the
  whole n diffusion taken off its one cell, which leaves only half the drawn
  junction. Such a copy reads 10.511, 10.048 and 11.014 mS at tt, slow_hot
  and fast_cold (scratch configuration of the leaf, on 9586c34), under the
  drawn junction's figures above. The doubled diffusion itself is worth 2.0
  to 2.9%.

envelope_detector
  The follower's two halves and the replica's eight, all w=10, sit in one
  row, R R R R F F R R R R, with each half's w=12, l=4 sink straight under
  it and the sink diode at the end of the sink row. The 98 um sink resistor
  is four 24.5 um segments folded beside the diode. The preamp sits above
  the follower halves, so pout runs straight down to their gates, with the
  replica's filter resistor (two 15 um segments) and its cap beside it. The
  leaf reads 8.48 mV at tt, 5.55 mV at slow_hot and 14.08 mV at fast_cold
  at the centre level (``detector_reading`` bench, in the leaf's
  ``signoff run`` of the clean-clone run of 824509c), and senseref carries 91 fF of wiring
  against 41 fF on sense, both small beside the 0.47 pF holds. The kit's
  res_high_po generator draws only its fixed widths (0.35 to 5.73 um), so the
  0.5, 1 and 2 um resistors are drawn by opening the generator's width
  limits. Both DRC decks and the extraction accept them, but the model is
  characterised at the fixed widths, which is a risk we carry. The first
  drawing of the leaf (one A B B A row, its sinks in a 2 by 2 block) read
  9.90 mV at tt against 13.59 mV on the schematic, and 7.00 against
  9.84 mV at slow_hot (``detector_reading`` bench of
  ``signoff/envelope_detector.toml``). Adding the leaf's extracted capacitance
  to the schematic gave the same loss, so it is almost all the 16.7 fF on the
  preamp output, mostly between its own 10 um drain stripes. Folding the
  filter resistor cut the follower gate bus from 43 to 21 um. The function
  bench at slow_cold then settles in 188.9 ns (165.5 ns on the schematic),
  which leaves 11 ns of margin. The leaf's row asks for at least 5 mV at the
  centre level. A via
  stack procedure that drew a zero-area metal1 pad left both output resistors
  open at first (LVS found 17 nets against 14), and a metal2 run 0.26 um from
  the preamp's wide source plate broke met2.3b.

Guard ring and via rules
  The kit's guard ring with metal1 vias on all four sides drew overlapping
  contact arrays at its corners (24 mcon.2 and 16 met1.1 errors), so its vias
  are drawn on the two tied sides only. A dummy's metal1 tie that ended 0.02
  um inside the next stripe, row-end vias with 0.02 um of metal1 around them,
  gate pads under the metal1 minimum area and via1 on 0.23 um stripes each
  needed a small metal1 patch. The OTA's load and switch n-wells were 1.11 um
  apart against 1.27 um and are now merged.

Missing join on the OTA's inn gates
  LVS found three lvt device classes against two, because the metal2 that
  joins both halves of the inn bus was missing and one group of inn fingers
  had a floating gate. The inn pin strip now spans both halves.

Reading settling on the extracted core
  The clean-clone run of ``signoff run signoff/lna.toml`` on the four
  extracted leaves (commit dec9065) missed three rows that the first cut met:
  reading_settle at slow_hot (237.1 ns), settle_from_off_a at slow_hot
  (237.1 ns) and settle_from_off_b at slow_cold (201.5 ns), all against
  200 ns. With the detector on its schematic and the other three leaves
  extracted, the function bench still read 205.1 ns at slow_hot.

  Cause. A scratch copy of the slow_hot function deck that saves the
  detector's inner nodes shows two time constants in reading A. The fast one
  (about 25 ns) is det and detref coming up together at the enable. The slow
  one is vdb: at the enable the preamp's gate-drain overlap and the
  compensation cap leave +0.6 mV on vdb, which recovers through the ladder
  with a time constant near 150 ns, and the preamp carries it to pout as a
  1.4 mV drift at 200 ns. det follows pout directly, but detref follows it
  through the replica's 20 kohm filter, and the filter's lag times pout's
  drift (19 uV at 200 ns) is almost all of the reading's 21 uV error there.
  Reading A at slow_hot is only 1.37 mV on the matched output with the drawn
  shields on din, so its 1% band is 14 uV, and the same drift that the first
  cut's larger readings hid now sets the settling time.

  First fix. The filter went from two 30 um to two 15 um segments
  (10 kohm), which halves its lag at the cost of 6 dB of its tone rejection,
  and the compensation cap from 2 x 2 to 2.2 x 2.2 um, which cancels more of
  the enable kick at slow_hot (2.4 x 2.4 um overshot and settled in 279 ns at
  slow_cold in a scratch run). Re-extracted, the slowest readings settled in
  125.7, 174.4, 158.6 and 136.7 ns at tt, slow_hot, slow_cold and fast_cold
  (commit 573d6d5, ``signoff sim signoff/lna.toml function --corner C``).
  The crossings then missed by more than before: 278.2 ns at sf_hot and
  201.6 ns at sf_cold (``make crossings`` on that commit, stopped after its
  first four crossings once this fix was replaced). At sf_hot the
  same 11 fF overshoots and leaves -1.65 mV on vdb, so a fixed cap can't
  cancel the kick at both slow_hot and sf_hot. A 0.55 pF vdb bypass in place
  of 3.3 pF made sf_hot worse (326 ns, scratch run).

  Second fix, kept. The cause is the slow vdb node and a preamp whose gain
  follows its gate voltage (about 6% of the reading per mV of din at
  sf_hot, from the function record of that sf_hot crossing). VDB now comes from a diode-connected copy of the preamp at a
  tenth of its width, fed from vdd through 27.5 kohm, so the preamp is a
  current mirror and vdb's source impedance falls from 41 kohm to 1.7 to
  1.9 kohm (the diode's gm from an operating-point deck of the leg at each
  CI corner's models). The charge of each enable is gone in about 6 ns, and
  the ladder now carries only the VG1 leg (7 uA from VREF). The leg draws 29
  to 42 uA over the CI corners (40 uA at tt, same deck) in every mode, off included,
  and the preamp carries 11 to 13 times that, 351 to 486 uA, where the
  ladder tap gave 135 to 512 uA (detector_law bench, clean-clone runs of
  bfdd4cf and dec9065). The ratio is above the widths' 10 because the
  preamp's drain sits at 0.88 to 1.13 V against the diode's 0.69 to
  0.76 V at L = 0.15. The 11 fF enable compensation and the 10 kohm filter
  of the first fix were kept without tuning them again. With
  the mirror alone the slowest reading at slow_hot was 196 ns, now set by
  the follower's own hold: its 5 uA sinks became 10 uA (sink resistor four
  32.5 um segments), which took it to 146 ns. Re-extracted (commit 77d5140,
  one function run a corner), the slowest readings settle in 101.6, 146.6,
  127.4 and 113.6 ns at tt, slow_hot, slow_cold and fast_cold, inside the
  plan's 150 ns aim. Reading A is 9.70, 1.40, 11.18 and 41.83 mV there, so
  the spread is 30:1 where it was 36:1 (clean-clone run of dec9065), with
  slow_cold 3.2 times higher; the clean-clone run of bfdd4cf gives the same
  readings. The leaf's own configuration still passes DRC, LVS and its row,
  and at tt the estimate's 8 seeds show -1.32 to +1.27 mV of offset and 0.32
  to 0.72 dB of error with K and p taken again (13.49 dB, 1.931), in
  ``signoff sim signoff/lna.toml detector_law estimate --corner tt
  --samples 8`` on 77d5140.

Crossings outside CI
--------------------

``make crossings`` runs sparams, noise, stability, function and estimate (8
seeds) at the 18 crossings of ``crossings/crossings.toml`` through signoff's
own corner set-up, on the four extracted leaves, and writes
``doc/crossings.rst``. Besides the ten crossings of process, passives and
the ends of supply and temperature, eight cross 1.62 and 1.98 V with -20 and
120 C at tt, ss and ff where the CI corners do not. ``CROSSING_BENCHES``
narrows the benches, and the generated file names the command. None of it
is in CI.

The table in ``doc/crossings.rst`` comes from the design of commit 37bdd2f.
sf_cold and sf_hot ran through make's crossing rule, and the other 16 through
the same ``signoff sim crossings/crossings.toml`` command line, a few at a
time, after which the generator ran on all 18 folders with ``make crossings``
as its named command.

* Every limit is met at every crossing but the gain estimate at ff_hot (ff,
  120 C, 1.62 V, passives low), 1.71 dB over the 8 seeds. Its readings A are
  1.8 to 4.4 mV against -1.56 to +1.10 mV of offset, and its offset-free
  k_db is 12.20 to 12.25 dB against K of 11.58 dB, the same hot term as at
  slow_hot (Detector offset against the readings). The next worst is fs_hot,
  1.36 dB.
* The tightest other figures are S21 of 11.18 dB at ff_hot, S11 of
  -8.38 dB at ff_1v62_cold and S22 of -11.75 dB at ff_hot and ff_1v98_hot.
* The slowest reading settles in 153.3 ns at slow_hot_high, the one case
  above the plan's 150 ns aim.
* Noise figure misses the 4.0 dB stretch aim, which CI judges at tt only, at
  fs_hot (4.39 dB), slow_hot_high (4.31 dB), ss_1v98_hot (4.20 dB) and
  tt_1v62_hot (4.06 dB).

The first scratch-deck crossings (copies of the benches with the corner
header replaced, before ``make crossings`` existed) gave VG1 8.6 mV above its
tap at tt and 8.8 mV at ff, 120 C and 1.98 V, against the 5 mV budget. The
five-transistor OTA's diode-side drain moves about 0.8 V between cold at low
supply and hot at high supply, and 35 dB of loop gain leaves about 12 mV of
spread. No crossing of the plan held that case, and the OTA was mended for
it later (VG1 at hot and high supply, below).

Capacitor corner of the estimate
--------------------------------

The kit moves its resistors and capacitors only together as low or high,
so the capacitor term is taken at tt with the resistors low: ``make
cap-term`` runs the estimate bench with the capacitors high, against the
tt_low crossing with them low (commit 77d5140). The mean k_db of the 8 seeds
is 13.400 dB with the capacitors low and 13.556 dB with them high, so the
MIM corner moves the estimate by 0.16 dB from one extreme to the other,
while S21 itself moves from 13.89 to 15.49 dB. The worst error is 0.58 and
0.53 dB. The divider's shunt is still about 70% oxide, so this term is what
the plan's 95% would have shrunk.

Mode decoder
------------

The decoder is checked in Icarus on its RTL and on a Yosys netlist of kit
cells (logic bench), and goes through the stock OpenROAD flow on sky130hd
(flow bench). Its SPICE netlist in the whole-circuit benches is generated from
the routed design. Three failures were met on the way.

* The first reset run counted all 384 outputs as unknown. Icarus 13 returns
  1 from ``$isunknown()`` for a bit picked with a variable index out of an
  array element, known or not. The reset test now compares each bit with 0
  and with 1 instead.
* Yosys's ``abc -liberty`` without a ``read_liberty -lib`` first leaves the
  kit cells' port directions unknown, and ``check -assert`` then reported six
  outputs as undriven. The bench reads the Liberty first.
* On its first run the flow put the delay cell clkdlybuf4s15_1 on every port,
  which gave edges of up to 1.15 ns at the slow corner on sel_b and sel_b_b
  (first ``make flow`` run, before commit b6ed105).
  buffer_ports takes that cell when it is left free, and a slew limit set on
  the output ports alone made repair_design report the violation but resize
  nothing. The delay cells are now in DONT_USE_CELLS and the 0.5 ns limit is
  set on the whole design, so the SDC's loads and input drive size the port
  buffers to buf_1 to buf_4 and clkbuf_2 to clkbuf_4, with edges of 0.4 ns at
  most at the slow corner.

The generated decoder leaves the function bench where the hand map had it
(``signoff sim signoff/lna.toml function``, commit b6ed105 against 0a29e90):
transient gain 15.126 dB at tt and 10.904 against 10.905 dB at slow_hot, the
slowest reading 101.8 against 101.6 ns at tt and 147.8 against 146.6 ns at
slow_hot. Reading B is about 2% lower (6.251 against 6.373 mV at tt) and
reading A 0.2% lower. The cause was not separated, since K is taken again from
the estimate bench on the generated decoder.

Behavioural model
-----------------

``frontend/model.py`` takes its parameters from the model bench's block
simulations at the same corner and agrees with the transistor S21 within
0.090 dB at every CI corner (``doc/model_records.rst``, ``make records`` on
commit 25ecf2e). The figures below come from the model bench's tt runs on
earlier designs. Three things were learnt on the way.

* The stack is not a cascade of independent stages. The 3.1 pF bypass leaves
  the middle node at 0.45 of d1, where an ideal bypass would give 6.2 dB more
  gain. M1's gds and C_sd feedback halves its input conductance (48.2 to
  24.1 mS), and the VG1 bypass is -j19 ohm, so VG1 moves at 19% of rfin and
  costs 0.5 dB. The stages interact through those nodes, so the model solves
  the node equations of the stack, with the common-gate closed forms kept
  beside them for the tests.
* IIP3 from each device's cubic term alone came out 3.3 dB optimistic
  (-11.4 dBm against -14.7 dBm from the linearity bench). M2's second-order
  current at the 20 MHz tone spacing returns through the middle node
  (23.8 ohm, close to 1/gm2) and mixes with the tones again. With that
  interaction term the model gives -15.8 dBm.
* The detector fixture read 4.10 mV at a 20 ps step against 4.58 mV at 2 ps
  and 4.62 mV at 1 ps. The model's fixture uses 2 ps, which gives p = 1.937
  against the detector_law bench's 1.931. The benches that take readings
  still run at 20 ps, and that step error is listed in ``signoff/pending``.

The planted circuit fault draws the replica's top resistor at l=40 where it
should be l=4. VG2 then falls, the core current drops from 3.95 to 2.06 mA
and the model's gm1 from 39.1 to 14.7 mS, and S21 falls to 0.94, -2.84, 2.29
and 2.76 dB at tt, slow_hot, slow_cold and fast_cold (sparams bench on a
patched copy). A wrong finger count in the replica's M1 copy (from nf=1 up to
the full 32) moved S21 at slow_hot by at most 2.3 dB, to 8.86 dB, which is too
thin a margin for a reliable catch, so it was not used.

VG1 at hot and high supply
--------------------------

Scratch decks at 120 C and 1.98 V had put VG1 8.6 mV above its tap at tt and
8.8 mV at ff, against the plan's 5 mV. The OTA's diode-side drain moves about
0.6 V with supply, process and temperature while the output sits at VG1, and
35 dB of loop gain left about 12 mV of spread. The pair went from 8/1 to 8/2,
which gives the lvt devices 1.6 times the gm/gds, and the mirror load from
8/0.5 to 12/0.75 with the diode 3% narrow, which holds the diode's drain at
0.44 V at ss, 1.62 V and -20 C. In scratch sweeps of the schematic before
commit 048967b, L = 3 in the pair took only 0.3 mV more off and
added 6 ns of start-up, and L = 1 in the load hardly lowered the offset and
added 15 ns. ``signoff/bias_ota.toml`` now holds the two ends as corners
(slow_cold_low, tt_hot_high and ff_hot_high, passives low), and the drawn
leaf reads 3.89, 3.82 and 3.92 mV there and at most 0.97 mV at its other
corners (signoff run of commit 5a5c325). The cost is start-up, 34.7 to
64.2 ns against 9.0 to 32.9 ns before, because VG1 now overshoots by 5 to
9 mV at enable, and phase margin, 65.4 to 68.0 deg
against 74.1 to 76.5 deg, both well inside their limits.

The VG1 tap was later raised to 0.953 V for the 2.5 um fingers (commit
cade5a2), and ``signoff/bias_ota.toml`` was not run again on that change. The
clean-clone run of commit 9f4a85f then failed it: -5.54 mV at slow_cold_low
against +3.31 mV at ff_hot_high, because the diode's drain now sits 0.51 V
under the output at the cold end and only 0.07 V over it at the hot one.
Narrowing the diode from 3% to 4.5% under an output unit (11.46 um) centres
the two ends again, at -4.67 and +4.60 mV, with +4.52 mV at tt_hot_high and
at most 1.24 mV at the other corners (``signoff run signoff/bias_ota.toml``
on the working tree after 9f4a85f, SIGNOFF PASS). The margin at the two ends
is 0.33 mV, thin, and a further raise of the tap needs this row run again.

Estimate after the bias OTA and the routed decoder
--------------------------------------------------

The signoff run of commit 5a5c325 gives estimate errors of 1.00, 1.06 and
1.33 dB at tt, slow_cold and fast_cold (0.72, 0.91 and 1.05 dB on bfdd4cf).
At slow_hot seed 2 reads A at -0.31 mV and gives no value, and the other
seven read 0.32 to 5.08 dB. K and p were not taken again. The 2% fall of
reading B with the routed decoder moves every estimate up by about 0.09 dB
through 20/p, and the bias OTA moves VG1 and so S21 and reading A. The two
were not separated. This is not counted as a fifth attempt, since no change
aimed at the estimate.

Error of the gain estimate by term
----------------------------------

Before the detector is redesigned, each term of the estimate's error is
found by substitution: the estimate bench at tt and slow_hot on the nominal
design, with one part of the test mode made ideal at a time in a scratch
copy (``make substitutions``, table in ``doc/substitutions.rst``). On the
design as it stood before the paths were sized (main at 9f4a85f, K and p of
that commit), slow_hot read -1.18 dB against -0.02 dB at tt. The path
switches were the largest term: made ideal, they took 0.98 dB of the
difference away. The detector's law and offset were not it (0.23 dB the
other way), nor C_N (0.08 dB), the divider's wiring (0.16 dB), the LNA's
compression (0.00 dB at slow_hot) or the step. With every part ideal
0.29 dB was left.

After the paths were sized (next note) and K and p taken again, the same
table reads -0.07 dB at tt and -0.57 dB at slow_hot (``make substitutions``
on commit aa587bf and the working tree after it, every row named there). The
switches' share fell to 0.35 dB, and it is now the junctions of switch B and
C_N on the divider's nodes, which the ideal switches remove with the
resistance. The divider's wiring gives 0.09 dB, the lower tone -0.18 dB
(this row keeps the drawn detector, so it holds the detector's law at the
lower level as well as the LNA's compression, which at slow_hot is
0.02 dB), and the step 0.02 dB. With every part ideal, 0.30 dB is still
left between slow_hot and tt. It was not found by substitution. The likely
candidate, untested, is the MIM's cap-low corner at slow_hot through the
MIM's share of the divider, which an ideal C_N held at its tt value does
not follow. The figures of this note are from those runs, and the table in
``doc/substitutions.rst`` now holds a later run on the redesigned detector
(Detector offset against the readings).

Test paths sized
----------------

The paths bench runs AC at 2.45 GHz from TONE to DIN in each reading mode
and prints five terms against their ideal: path A (RFOUT per tone against
S21 with TEST high), path T (DIN per RFOUT in reading A), path B (DIN per
tone in reading B), TONE's loading and DIN's load between the readings.
Each ideal counts the 1.82 fF of extracted wiring beside every MIM unit,
which does not follow the MIM corner. Made ideal one at a time in scratch
copies, the series switches of paths A and T held the whole of their terms,
the w = 4 shunt of path T most of DIN's (its load differed 1.0 dB between
the readings), and switch B and C_N's junctions path B's.

==================  ===========  ==================  ===============================
Device              Before       After               Reason
==================  ===========  ==================  ===============================
xsa, path A         w = 10       w = 48, nf = 6      16 ohm at tt, 10 to 25 ohm over
                                                     the corners, against 80 to 125
xha, path A shunt   w = 4        w = 16, nf = 2      TONE's load between readings
xst, path T         w = 10       w = 80, nf = 10     the loss goes with R squared
xht, path T shunt   w = 4        w = 32, nf = 4      DIN's load between readings
xsb, xhb, path B    w = 32       w = 64, nf = 8      path B's loss is first order,
                                                     since DIN's load is lossy
xrn, n to 0 V       20 kohm      about 5 kohm        reading B settles after the
                                                     wider switches' charge
C_N                 16 cells     one nfet, nf = 16   half the junction on n
==================  ===========  ==================  ===============================

The spread of each term over tt, slow_hot, slow_cold and fast_cold, from
``signoff sim signoff/lna.toml paths`` at the four corners and
``python -m frontend.paths --corners`` on commit 088fd8d, and again on
commit 2d8bfdf with every figure the same but TONE's spread (0.037 dB):

===========================  ======  ========  =========  =========  =============  ============
Term (dB)                    tt      slow_hot  slow_cold  fast_cold  spread before  spread after
===========================  ======  ========  =========  =========  =============  ============
path A                       -0.001  -0.035    -0.004     +0.013     0.430          0.048
path T                       -0.038  -0.068    -0.039     -0.023     0.599          0.045
path B                       -0.040  -0.140    -0.075     +0.049     0.301          0.190
TONE's loading               +0.073  +0.062    +0.098     +0.087     0.093          0.036
DIN's load between readings  -0.149  -0.122    -0.168     -0.133     0.656          0.046
reading ratio, all five      -0.075  -0.023    -0.038     -0.105     1.478          0.082
===========================  ======  ========  =========  =========  =============  ============

Path B misses the 0.05 dB aim. Its attempts, as spread over the CI corners:
the first design 0.301 dB; xsb at w = 64, whose own resistance term fell to
0.047 dB while its extra junction kept path B near 0.26 dB; C_N drawn as one
16-finger nfet, which halves n's junction, 0.186 dB, and 0.190 dB with the
5 kohm return (kept); C_N fingers of L = 1.4, 1.5 and 2 um in scratch
copies, 0.171, 0.169 and 0.163 dB, not kept because the channel's RC at
2.45 GHz grows with L squared and the quasi-static model does not show it.
With no junction on n at all, which can't be built, the term is 0.134 dB,
and 0.018 dB with switch B also ideal. A pfet C_N with its gate on n
drifted -1.9 to +1.2% over the corners in a capacitance probe, no better,
and an isolated p-well under C_N (by hand, not simulated) would add a well
junction that moves 21%. What is left is the junctions on n and m and
switch B's resistance, which sizing alone can't remove, so the row stays in
``signoff/pending``. The reading ratio as a whole moves 0.082 dB.

The wider switches cost RFIN and RFOUT some off-state load. Against the
9f4a85f design, S11 at fast_cold went from -8.42 to -8.27 dB (limit -8),
S22 at slow_hot from -13.9 to -13.1 dB, and S21 and NF moved by 0.04 dB or
less (sparams and noise at the four corners, commit 088fd8d). S21 with
TEST high now sits 0.12 dB under the normal-mode S21 at tt, against 0.57 dB
before.

Reading tolerance and step
--------------------------

The estimate and detector_law benches read a DC level of a few mV after an
RF envelope, and at ngspice's default reltol of 1e-3 the readings were not
converged in step at all: from 20 to 10 to 5 ps the tt estimate went 15.470,
15.336 and 15.404 dB, and the readings moved by up to 4%. The decks now run
with KLU at reltol 1e-4 and keep the 20 ps step. There, halving the step
moves the estimate by 0.015 dB at tt and 0.003 dB at slow_hot (seedless
runs, estimate bench), within 0.014 dB of runs at reltol 1e-5. At 1e-4 the
estimate moved 0.144 dB from 10 to 5 ps, so the setting holds for 10 to
20 ps only. The tighter tolerance moved p from 2.042 to about 1.93, while
the shorter holds left it alone. The function bench keeps reltol 1e-3 at
20 ps: its rows are the transient gain and the settling times, which were
not shown converged in step (listed in ``signoff/pending``).

The estimate bench holds five readings for 300 ns each (no tone, A,
A and B with the tone 10 dB lower, B), and saves only the nodes its figures
use. It prints S21 with TEST high beside the normal-mode S21, the
offset-free estimate and the estimate at the lower tone. The junction
netlists merge identical parallel fingers, and together these took a
seedless estimate run at tt from 388 to 93 CPU seconds on a loaded machine.

Detector offset against the readings
------------------------------------

Both readings carry the detector's no-tone offset d, the difference of the
follower and its replica. The estimate takes (20/p) log10 of their ratio,
so for small d it moves by about 4.4 (d/V_B - d/V_A) dB at p = 1.96. V_B is
the smaller reading, so d/V_B sets the budget: a 1.5 dB limit that already
holds the 0.31 dB oxide term and the systematic error leaves room for d of
about a fifth of V_B.

On the design of a4f8ec8 the offset bench's 100 samples at tt read -2.95 to
+3.35 mV (1.22 mV rms), while V_B was 5.8 mV at tt and about 2.7 mV at
slow_hot (detector_law bench in the clean-clone run of 2d8bfdf, and ``make
seeds`` on c56ee31). The locked row's seeds 1 to 8 happen to draw small offsets, so
CI passed, but the estimate bench run unchanged at the widest seeds (``make
seeds`` on c56ee31, then ``doc/seeds.rst``) missed the limit at tt, slow_hot
and slow_cold, up to 2.52 dB at tt. At slow_hot seed 98 left both readings
negative and gave no estimate. The offset bench now runs 100 samples in CI
and ``make seeds`` runs the estimate at the widest seeds.

We changed both sides of the ratio and kept the structure of the test mode.

Readings raised
  The tone is now -4 dBm available from 50 ohm, 6 dB up, which doubles the
  drive of reading B. C_A went from 4 units to 2, so RFIN still sees about
  -30 dBm in reading A, and C_T went from 6 units to 12, which brings reading
  A up with reading B, so K moved only from 11.41 to 11.58 dB. C_T's branch
  also loads DIN in reading B through the path T shunt and takes back part
  of the gain. The path T switches doubled with C_T (xst w = 160, xht
  w = 64) to keep their share of its branch. The centre reading rose by about 1.5 times at every corner, from 5.8, 2.8,
  6.6 and 12.4 mV to 8.8, 4.3, 10.2 and 18.9 mV at tt, slow_hot, slow_cold
  and fast_cold (detector_law bench, clean-clone runs of 2d8bfdf and
  37bdd2f).

Offset cut
  The replica is now eight halves of w = 10, four times the follower, and
  each half has its own sink, so it runs at the follower's current density
  and its gate-source voltage matches. Its threshold mismatch halves, and
  the offset's threshold share to 0.79 of that of equal sides. The sinks went
  from w = 1, l = 8 to w = 12, l = 4, six times the area, because a sink's
  relative current error reaches the reading times the follower's Id/gm of
  54 mV. The layout puts the ten halves in one row, R R R R F F R R R R, with
  each sink under its half.

Sink reference on VDD
  With eleven w = 12, l = 4 gates (528 um2) on the sink diode, fed through
  the 68 kohm reference resistor from the switched supply, the gates charged
  at every enable. The slowest reading at slow_hot then took 212.6 ns and
  the readings entered from off 204.4 and 208.7 ns, against the 200 ns
  limit. Fed from VDD they take 134.1, 123.5 and 132.8 ns (function bench at
  slow_hot with the detector's schematic, scratch copies of commit 2faaed0).
  The sink gates now stay charged in normal mode, at a cost of about
  0.03 mW.

K is now taken from the readings less the no-tone reading (k_db of the
estimate bench), so the 8 seeds' own offsets do not move it.

The offset bench's 100 samples at tt now read -2.59 to +2.81 mV, 1.03 mV
rms against 1.22 mV before, so the offset against the centre
reading went from 0.21 to 0.12 at tt and from 0.44 to 0.24 at slow_hot. In
the clean-clone run of commit 37bdd2f the locked row's 8 seeds read 0.37 to
0.85, 0.78 to 1.06, 0.33 to 0.85 and 0.34 to 0.68 dB at tt, slow_hot,
slow_cold and fast_cold, the oxide's 0.31 dB included. The offset-free
estimate's systematic part (error less the oxide term) is 0.00 to 0.04,
0.54 to 0.59, 0.02 to 0.09 and 0.10 to 0.24 dB there, so slow_hot still
carries about half a dB that is not the offset (Error of the gain estimate
by term). ``make seeds`` on commit 37bdd2f runs the estimate at
the 11 seeds of ``frontend/seeds.py`` at the four CI corners
(``doc/seeds.rst``). The six seeds that drew the widest offsets on the
design of a4f8ec8 draw -0.70 to +1.54 mV at tt on this one, since a seed's draw
follows the netlist's devices, and meet the limit everywhere, 0.95 dB worst
(slow_hot, seed 98). Of the five widest seeds of the present design, seed
39 (-2.59 mV at tt, -2.43 mV at slow_hot) misses at slow_hot with 1.64 dB.
Every other seed and corner is met, 1.29 dB worst (slow_cold, seed 39).
The rows that held before still hold at every corner where they held. The
paths bench at the four corners on commit 37bdd2f gives spreads
of 0.041 dB for path A, 0.046 dB for path T, 0.191 dB for path B and
0.072 dB for the reading ratio, as before the change.

To keep CI within 120 CPU minutes with the longer decks, the estimate bench
holds each reading for 300 ns instead of 350 ns (its slowest reading at the
CI corners settles in 159.4 ns, at slow_cold), and the function and
model_detector decks run on KLU. KLU takes the function deck at tt in 337
CPU seconds against 367 with the default solver (scratch copies of commit
2faaed0). For a while the detector_offset row ran at tt only to save CPU,
which narrowed a gate, so it runs at all four CI corners again. There its
100 samples read -2.59 to +2.81, -2.43 to +2.69, -2.60 to +2.81 and -2.64
to +2.85 mV at tt, slow_hot, slow_cold and fast_cold (clean-clone run of
824509c, 95.5 CPU minutes for the whole CI).

Leaf fixture at the centre level
  The detector leaf's fixture first drove din to 17.3 mV at tt, 5% above
  din's 16.5 mV at the centre level in the whole circuit (model_detector
  bench), so the leaf's row read 6.15 mV at slow_hot (clean-clone run of
  37bdd2f) against the 5 mV limit, where the centre level gives 5.55 mV.
  The fixture's tone is now set from the model_detector bench's din
  amplitude.

Commit named after the plots
  ``make records`` named its commit after writing its plots, which are
  tracked files, so every record called itself uncommitted. It now names
  the commit before any run or output.

What is left at slow_hot is a systematic 0.55 dB that the offset then
magnifies, because both readings there are only about 4 mV. For seed 39 the
offset-free estimate is 0.59 dB under S21, and the offset of -2.43 mV adds
0.74 dB more. The systematic term sits in reading A's path. S21 with TEST
high falls 0.64 dB under the normal-mode S21 at slow_hot against 0.26 dB at
tt, and with path T's series switch held off (its gate on 0 V) the fall is
0.21 and 0.23 dB (scratch AC runs of the estimate deck at seed 19). C_T made
6 or 8 units in scratch copies of the extracted injector left the slow_hot
less tt difference of k_db at 0.57 dB, against 0.55 dB at 12 units, and
lowered reading A, so C_T stays at 12 units. Path T's series switch at
w = 80 or 40 instead of 160 left the slow_hot less tt fall of S21 with TEST
high at 0.37 and 0.33 dB, against 0.38 dB at w = 160 (same scratch runs),
so it stays too. The two series switches share sel_a, so their gates
tie RFOUT and RFIN together through the decoder's output, whose impedance
follows the corner. With xst's gate on an ideal supply instead, S21 with
TEST high fell a further 0.62 dB at tt. A 10 kohm resistor in series with every switch gate cut
the slow_hot less tt fall to 0.22 dB, but it raised the tt fall from 0.26 to
0.57 dB and with it K, which leaves the readings' ratio at slow_hot further
from one. Seed 39 at slow_hot then read about 1.81 dB, with K estimated
from seed 19 at tt (scratch estimate runs), so the resistors were not kept.
The offset cancels where the two readings are equal. The offset-free ratio
V_A/V_B is 0.91 at slow_hot and 0.79 at ff_hot, while at tt, where V_B is
8.8 mV, it is 2.4. The corner term of path T's tap is not explained yet, and the miss is listed in ``signoff/pending``.
``make substitutions`` on commit 37bdd2f agrees: of the 0.58 dB between
slow_hot and tt, ideal path switches take 0.28 dB, the largest single term,
and 0.38 dB is left with every part ideal (``doc/substitutions.rst``).
