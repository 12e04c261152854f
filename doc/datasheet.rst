lubra-front datasheet
=====================

lubra-front is a 2.45 GHz low-noise amplifier for the receive path of a
low-power radio SoC on SKY130. A common-gate nfet_01v8 (M1) takes the 50 ohm
input at its source, and a common-source nfet_01v8 (M2) stacked on top of it
reuses the same drain current. Both devices are biased between their
zero-temperature-coefficient points for drain current and for
transconductance, so the gain and the supply current hold from -20 to 120 C
without a trim. A test mode lets a production tester read the gain with a DC
voltmeter. The IP draws about 10 mW at 1.8 V and needs three off-core coils.

Every figure on this page names the netlist it comes from:

* extracted: the four drawn leaves (rf_pair, bias_ota, injector_caps,
  envelope_detector) from their extracted netlists with capacitance, and the
  rest (coils, ladder, replica mirror, switches, the routed decoder's kit
  cells) from their schematics with estimated wire loads.
* model: the behavioural model of ``frontend/model.py`` with its parameters
  taken from block simulations at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 36

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - in
     - AC-coupled, DC set by the input coil's drop
     - RF from a 50 ohm source
   * - RFOUT
     - out
     - AC-coupled, 0 V DC
     - RF into a 50 ohm load
   * - TONE
     - in
     - -4 dBm available from 50 ohm at 2.45 GHz, AC-coupled
     - test tone, used only in test mode
   * - TEST
     - in
     - 1.8 V CMOS
     - test mode when high
   * - EN
     - in
     - 1.8 V CMOS
     - LNA enable, and the reading select in test mode
   * - VREF
     - in
     - 1.20 V from the SoC's bandgap
     - reference of every bias
   * - DET, DETREF
     - out
     - DC, at most 1 pF and at least 10 Mohm of load each
     - the reading is V(DET) - V(DETREF)
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -

Each RF pin is characterised with 150 fF of pad and ESD capacitance, which
the input coil and the output block absorb. The coils are lumped models with a
Q of 11.5 at -20 C, 10 at 27 C and 7 at 120 C (input 8.9 nH to VSS,
interstage 13.5 nH, load 5.24 nH from VDD).

Modes
-----

.. list-table::
   :header-rows: 1

   * - TEST
     - EN
     - Mode
     - Core
     - Detector
     - DET, DETREF
   * - 0
     - 0
     - off
     - off
     - off
     - undefined
   * - 0
     - 1
     - normal
     - on
     - off
     - undefined
   * - 1
     - 1
     - reading A
     - on
     - on
     - tone through the LNA
   * - 1
     - 0
     - reading B
     - off
     - on
     - tone through the reference divider

With TEST low the detector's supply header is open, so DET and DETREF float
on their loads and carry no information. The tester must never read them
then. The VREF ladder and the detector's bias diode stay on in every mode, off
included, so a reading entered from off waits only for the core and the
detector. The decoder is combinational and has no reset. Its outputs follow
TEST and EN within a nanosecond.

Electrical characteristics
--------------------------

Conditions are VREF = 1.20 V, 50 ohm ports and the corners below. The passives
of each corner sit at the extreme that hurts its figures most.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.62 V
     - 120 C
     - low
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast_cold
     - ff
     - 1.98 V
     - -20 C
     - high

Every figure in this table comes from one run, ``.ci/run`` on a clean clone
of commit 824509c, unless it is marked model. The model's rows come from
``make records`` on commit 25ecf2e, whose circuits are those of the
clean-clone run, and the model_agreement rows of that run put the model's
S21 within 0.090 dB of the transistors' at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 16

   * - Parameter
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Source
   * - S21 at 2.45 GHz (dB)
     - at least 9
     - 15.48
     - 11.75
     - 16.24
     - 17.29
     - extracted
   * - S21 at 2.45 GHz (dB)
     -
     - 15.53
     - 11.84
     - 16.28
     - 17.33
     - model
   * - Worst S11, 2.40 to 2.50 GHz (dB)
     - at most -8
     - -11.72
     - -14.72
     - -12.49
     - -8.23
     - extracted
   * - Worst S22, 2.40 to 2.50 GHz (dB)
     - at most -10
     - -17.56
     - -12.28
     - -15.03
     - -12.81
     - extracted
   * - Least mu, 0.1 to 10 GHz
     - at least 1
     - 1.019
     - 1.022
     - 1.018
     - 1.017
     - extracted
   * - Worst noise figure, 2.40 to 2.50 GHz (dB)
     - at most 5.0
     - 2.79
     - 4.40
     - 2.60
     - 1.90
     - extracted
   * - Worst noise figure, 2.40 to 2.50 GHz (dB)
     -
     - 2.77
     - 4.36
     - 2.59
     - 1.89
     - model
   * - IIP3 (dBm)
     - at least -10 (stretch)
     - -5.2
     -
     -
     -
     - extracted
   * - IIP3 (dBm)
     -
     - -9.3
     - -7.4
     - -12.4
     - -9.6
     - model
   * - Gain change, -20 to 120 C (dB)
     - at most 2.5
     - 2.33
     -
     -
     -
     - extracted
   * - Supply current change, -20 to 120 C (%)
     - at most 15
     - 13.4
     -
     -
     -
     - extracted
   * - Power, test mode off (mW)
     - at most 11.5
     - 10.01
     -
     -
     -
     - extracted
   * - Gain estimate error, worst of 8 seeds (dB)
     - at most 1.5
     - 0.85
     - 1.06
     - 0.85
     - 0.68
     - extracted
   * - Detector offset, 100 seeds (mV)
     - -5 to +5
     - -2.59 to +2.81
     - -2.43 to +2.69
     - -2.60 to +2.81
     - -2.64 to +2.85
     - extracted
   * - Transient gain (dB)
     - at least 9
     - 15.23
     - 11.50
     - 15.96
     - 17.02
     - extracted
   * - Slowest reading settling (ns)
     - at most 200
     - 106.9
     - 143.8
     - 118.3
     - 98.7
     - extracted
   * - Reading A entered from off (ns)
     - at most 200
     - 104.7
     - 142.6
     - 103.0
     - 98.0
     - extracted
   * - Reading B entered from off (ns)
     - at most 200
     - 100.4
     - 134.3
     - 106.4
     - 98.7
     - extracted
   * - Start-up after a 100 ns supply ramp (ns)
     - at most 1000
     - 31.9
     - 32.1
     - 63.3
     - 31.8
     - extracted
   * - Detector reading at the centre level (mV)
     - at least 20 (plan)
     - 8.8
     - 4.3
     - 10.2
     - 18.9
     - extracted
   * - Detector law exponent, -5.5 to -2.5 dBm
     -
     - 1.956
     - 1.986
     - 1.932
     - 1.873
     - extracted

The gain estimate meets the specification at every corner, 1.06 dB worst at
slow_hot with the oxide's 0.31 dB included. At the 11 seeds of ``make
seeds`` (``doc/seeds.rst``, commit 37bdd2f), chosen for their wide detector
offsets, 43 of the 44 cases are met, and seed 39 misses at slow_hot with
1.64 dB (offset -2.43 mV there). The detector reading still misses the plan's 20 mV at every corner (4.3 mV at slow_hot), and
the estimate misses at one of the 18 crossings of ``make crossings`` (ff_hot,
1.71 dB). Each open item is listed in ``signoff/pending``.

Curves
------

.. image:: sparameters.png

S-parameters in normal mode at the four corners (extracted, the clean-clone run of commit 37bdd2f). The
grey band is 2.40 to 2.50 GHz.

.. image:: noise_figure.png

Noise figure from .noise over the band, source at 290 K (extracted,
the clean-clone run of commit 37bdd2f).

.. image:: gain_temperature.png

S21 and supply current over temperature at typical process and supply
(extracted, the clean-clone run of commit 37bdd2f).

.. image:: model_temperature.png

Model S21, noise figure and IIP3 from -20 to 120 C at typical process and
supply, with the transistor S21 at each point (model, ``make records`` on
commit 25ecf2e). ``doc/model_records.rst`` has the tables, the supply sweep
and the estimate's error over offset and oxide spread.

.. image:: readings.png

The detector reading through the modes at tt (extracted, the clean-clone run of commit 37bdd2f): normal
mode, then reading A, reading B and A again, off, and readings entered from
off.

.. image:: core_layout.png

The four drawn leaves of the core.

Tester procedure
----------------

The tester holds VREF at 1.20 V, terminates RFIN and RFOUT in 50 ohm and
applies a 2.45 GHz tone of -4 dBm available from 50 ohm on TONE.

1. Raise TEST with EN high (reading A). Wait 200 ns and read
   V_A = V(DET) - V(DETREF).
2. Drop EN (reading B). Wait 200 ns and read V_B.
3. Compute S21 = K + (20/p) log10(V_A/V_B) with K = 11.58 dB and p = 1.956.

Each reading settles to 1% of its final value within 143.8 ns of the edge
that starts it at every CI corner (extracted, the clean-clone run of commit
37bdd2f), and within 153.3 ns at every crossing of the specification's
ranges (``make crossings`` on commit 37bdd2f), so 200 ns is a safe wait. A reading may also
be entered from off, since the reference ladder and the detector's bias stay
on.

K and p are design constants taken at tt, so the tester never needs the
corner. p is the detector's law exponent between two tone levels 3 dB apart
around the centre level, and K holds the capacitor unit counts, C_N, the
25 ohm that RFIN sees, the tone frequency and the tap's loading of RFOUT. The
detector's conversion gain cancels in the ratio, while its offset and the
departure from square law do not. The no-tone offset, which both readings
carry, spreads -2.59 to +2.81 mV over 100 mismatch seeds at tt (1.03 mV
standard deviation, the offset bench in the clean-clone run of 824509c, and
within -2.64 to +2.85 mV at every CI corner), while the
smallest reading of the 8 seeds at the CI corners is 2.56 mV (reading A at
slow_hot, same run). Both readings must be positive, and a die whose readings are not
can't be estimated and should be retested or binned.

The tester's error budget adds 0.31 dB for a 3.6% spread of C_N's gate
oxide, which the kit's corners do not vary. That is the shift of an all-oxide
shunt. The model's divider equation puts the shift at 0.14 dB at tt and
0.15 dB at slow_hot (``make records`` on commit 25ecf2e).

For an integrator
-----------------

``make touchstone`` writes the typical S-parameters from 0.1 to 10 GHz as a
Touchstone file, ``build/touchstone/front_end_tt.s2p``, which is not
committed. The decoder's routed netlist and its timing at the kit's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners come from
``make flow``.
