dholna datasheet
================

dholna is a power-gated, noise-cancelling balun LNA on SKY130 for the
402 MHz to 2.5 GHz receiver of a wearable patch chip. It takes a single-ended
50 ohm antenna input and gives a balanced pair to a passive I/Q mixer, with
about 18 dB of gain and a noise figure of at most 4.33 dB at 2.4 GHz. With en
low it draws about 0.1 uA, and both drain currents are back within 2 % of
their final value at most 0.67 us after en rises. A low-gain mode, selected by
the static pin lg, lowers the gain by 14 dB for strong interferers while the
input stays matched and the outputs balanced.

A common-gate device (M1) matches the input and drives outp. A common-source
device (M2, twice M1) is driven from the same node through a 16 pF coupling
capacitor and gives the antiphase output on outn. Because RL1 = Rs gm2 RL2,
M1's channel noise appears in phase on both outputs and cancels at the
differential output. Both stages are cascoded, and their loads are
res_high_po units in a 2:1 ratio with shunt-peaking coils outside the chip. A
constant-gm beta multiplier holds the CG path's transconductance near 24 mS
(21.0 to 25.3 mS over the corners), and a fast-charge switch across M2's gate
resistor keeps that RC out of the wake-up. In low gain, four of M3's five
units and eight of M4's ten hand their share of the drain current to dump
units whose drains are on vdd, so about a fifth of each path's current
reaches its load. M1, M2, their bias and the input node do not move, so the
match and the noise-cancelling ratio hold, and both paths are steered by the
same unit count, so they stay balanced.

The figures here come from the cells of commit e197b55 and the runs that
each names, all with lp low. lna_bias has since gained a low-power mode (the
pin lp, a switched section of RB and a second timer copy) and was redrawn in
four rows. With lp low, ``make signoff`` on commit b6b506a reads the rows
within 0.05 dB of gain, noise figure, S11 and imbalance, 0.3 degrees of
phase margin, 0.05 mW of power and 0.02 us of the figures here, and gm1's
spread over mismatch at 2.49 % against 2.32 %. The low-power mode is
not covered by this datasheet or by the model yet, and its rows are in the
README. Each figure names the run that made it and whether it comes from the
extracted cells, the schematic or the model.

Block diagram
-------------

::

                 vdd                                        vdd
                  |                                          |
            L1 16 nH (external)                        L2 8 nH (external)
                  | lp1                                      | lp2
            RL1 300 ohm                                RL2 150 ohm
                  +------ outp --> mixer                     +------ outn --> mixer
   vcas    ---| M3a, 1 unit                    vcas    ---| M4a,b, 2 units
   vcas_hg ---| M3b-e, 4 units                 vcas_hg ---| M4c-j, 8 units
                  |                                          |
                  +--| M3d, 4 units, drain vdd               +--| M4d, 8 units, drain vdd
                  |    gate vcas_lg                          |    gate vcas_lg
          vg ---| M1, common gate              +---------| M2, common source
                  |                            |             |
   Rs -- pad, bond wire -- rfin --- Cc 16 pF --+            vss
     |                                         |
   choke (external)               vg --- Rb ---+   fast-charge switch across Rb (fc)
     |
    vss                   en --> lna_bias --> vg, vcas, fc

    lg --> transmission gates from vcas --> vcas_hg (vcas in high gain, vss in low gain)
                                        --> vcas_lg (vss in high gain, vcas in low gain)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Type
     - Function
   * - rfin
     - RF input
     - 50 ohm input, to the source of M1. M1's bias current (2.44 mA at tt)
       leaves through this pin and must return to vss through an external
       choke. The pin sits a few millivolts above vss.
   * - outp
     - RF output
     - In-phase output (common-gate path), 0.99 V DC at tt in high gain and
       1.65 V in low gain (0.79 to 1.03 V and 1.46 to 1.80 V over the
       corners).
   * - outn
     - RF output
     - Antiphase output (common-source path), 0.94 V DC at tt in high gain and
       1.63 V in low gain (0.74 to 0.96 V and 1.45 to 1.78 V over the
       corners).
   * - lp1
     - supply
     - Top of RL1. Connect the 16 nH peaking coil from vdd. It carries M1's
       drain current.
   * - lp2
     - supply
     - Top of RL2. Connect the 8 nH peaking coil from vdd. It carries M2's
       drain current (5.22 mA at tt).
   * - en
     - digital input
     - Enable, active high, at vdd levels. Low puts dholna to sleep.
   * - lg
     - digital input
     - Low-gain select, active high, at vdd levels, static. High steers four
       fifths of each drain current to vdd, which lowers the gain by about
       14 dB. Any level is allowed while en is low.
   * - lp
     - digital input
     - Low-power select, active high, at vdd levels, static, independent of
       lg. High makes RB 1.6 times longer, which lowers the power from 15.8
       to 9.1 mW at tt (README). Any level is allowed while en is low.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - ground
     - Ground and substrate.

Operating conditions
--------------------

Every figure below was taken in the bench environment of
``benches/environment.spice``, which stands for the parts around dholna.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, ideal at dholna's vdd and vss pins. dholna holds no
       decoupling between vdd and vss. Fed through supply bond wires with no
       decoupling beside it, it misses its noise figure, so the chip must
       decouple the supply at dholna.
   * - Temperature
     - 0 to 70 C
   * - Source
     - 50 ohm, through a bond-wire model (200 fF, 1 nH and 0.5 ohm, 200 fF
       pad, 0.2 ohm to rfin)
   * - Input choke
     - 100 nH from the board node to vss, Q 8 at 402 MHz, 2 ohm winding
   * - Peaking coils
     - 16 nH (lp1) and 8 nH (lp2) from vdd, Q 8 at 2.4 GHz
   * - Load
     - 250 fF from each output to vss (the mixer's input)
   * - en and lg drivers
     - 0.2 ns edges behind 1 kohm each

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high
resistors and capacitors), ss_hot (the same at 70 C) and ff_hot (ff, 1.98 V,
70 C, low resistors and capacitors).

Sequencing
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Event
     - Behaviour
   * - en low
     - The bias is off and every gate is pulled off. fc is high and ties M2's
       gate to vg, which is at vss. Only leakage flows.
   * - en rises
     - The beta multiplier starts and charges vg and vcas. fc falls after
       the timer has run, 0.69 to 1.19 us later. Both drain currents are
       within 2 % of final by 0.67 us at the slowest corner (ss_cold).
   * - en falls
     - The pull-downs take every gate off and the timer is cleared, so a
       short sleep still gets a full fast-charge time.
   * - vdd ramps with en high
     - The start-up branch brings the beta multiplier up.
   * - en glitch (a short low pulse)
     - The timer is cleared faster than vg is pulled down, so any glitch that
       moves vg also restarts the fast charge. Both drain currents are back
       within 2 % 0.50 us after a 3 ns pulse at the slowest corner.
   * - lg toggled while enabled
     - Either edge moves both drain currents to their new state within 2 % in
       at most 0.045 us (ss_cold). vcas dips by 57 to 68 mV as the switched
       nodes change over, and the input match does not move.
   * - lg during sleep
     - Ignored. Both switched nodes are pulled to vss while en is low, and the
       supply current with lg high stays at 0.11 uA at ff_hot. The mode that
       lg selects applies from the next enable edge.

Electrical characteristics
--------------------------

The tables come from ``make signoff`` and are written by ``make tables``
(``doc/tables.py``), which names the commit of the run in each included
file. Every transistor bench simulates the extracted netlists of both cells
(capacitance only), which pass DRC and LVS. Typical is tt. Minimum and
maximum are taken over the four locked corners unless the source names the
corners that the row is judged at, and mismatch rows give the least and the
greatest of their samples (or of mean and 3 sigma). Rows marked own are the
project's own, with the limits of the design plan, and rows whose source is
the model are figures of the Verilog-A model fitted at each corner from the
same cells. The margin is the distance from the limit to the worst figure.

.. include:: characteristics.rst

Each drawn cell also has a configuration of its own, which runs DRC, LVS,
extraction and one row on that cell alone.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Row
     - Limit
     - Extracted
   * - Gain of lna_core alone at 2.4 GHz, bias held by the bench
     - at least 11 dB
     - 18.20 dB at tt, 16.71 dB at ss_hot
   * - lna_bias, en edge until vg stays within 2 % of its final value
     - at most 1 us
     - 0.075 us at tt, 0.120 us at ss_cold

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and
each was caught in ``make signoff`` on commit a82e1a5.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Fault
     - Slip
     - Caught by
   * - m1_body_on_vss
     - M1's bodies on vss, in the schematic and the layout script
     - gain imbalance (1.80 to 2.14 dB at 3 sigma)
   * - m4_steering_unit_on_vcas
     - one of M4's steering units left with its gate on vcas, in the schematic
       and the layout script
     - gain imbalance in low gain (-3.20 to -2.20 dB at 3 sigma)
   * - pair_in_one_well
     - the beta multiplier's pair drawn in one p-well on src4, in the
       schematic and the layout script
     - noise figure (4.53 dB at ss_hot, a narrow catch)
   * - rfin_wire_load
     - the estimated wire load on rfin typed as 500 fF instead of 50 fF in
       the top level
     - the model's S11 (-7.56 to -7.29 dB over the four corners), after the
       model was refitted from the faulted netlist
   * - m1_well_tap_on_vss
     - the p-taps of M1's wells on the vss track, layout only
     - LVS of lna_core

Curves
------

Gain, S11 and noise figure are drawn in both modes at the four locked
corners, and the wake-up transient in high gain, from the runs of
``make signoff`` on commit a82e1a5, extracted. The PNGs are made by
``make curves`` (``doc/figures/curves_png.py``) from those runs.

.. image:: figures/gain.png

.. image:: figures/s11.png

.. image:: figures/noise_figure.png

.. image:: figures/wake.png

The histogram holds the high-gain imbalance at 2.4 GHz of 200 fixed-seed
mismatch samples at tt, from ``make balance-200`` on commit e197b55 on the
extracted cells. The samples span 0.32 to 0.67 dB (mean 0.50 dB, sigma
0.066 dB), and none lies outside the 1 dB limit. In low gain the same
samples span -0.66 to 0.49 dB (mean -0.04 dB, sigma 0.20 dB).

.. image:: figures/imbalance_histogram.png

Verilog-A model
---------------

``model/dholna.va`` is a behavioural model of dholna with the same nine pins,
lg among them. ``make`` compiles it with OpenVAF into
``build/model/dholna.osdi``, which ngspice loads with ``pre_osdi``. It models
the IP alone, so the coils, choke, pad and mixer load of the bench stay
outside it, as they do for the transistors. Its parameters are fitted at each
corner from the extracted cells by the model bench, which the sign-off runs,
and the bench writes the card it fitted (``dholna_model.card`` in the run's
folder).

Each path takes rfin behind one pole, bends it with its cubic term (a tanh
when the term compresses, so the curve saturates instead of folding back) and
gives a drain current

.. math::

   i = g_m (u + c_2 u^2) + \frac{d}{dt}\left(q_2 u^2\right)

where u is the bent input. The common-gate current flows from outp into
rfin, so it also sets most of the input conductance, and the common-source
current flows from outn to vss. Each output has its load resistor to lp1 or
lp2 and an output capacitance. The square term and the square-law charge are
those of M1 and M2 and hold in both modes. They put M1's even-order products
on rfin, where the bench's choke and pad give them the same memory as on the
cells, and M2 mixes them back into the band, which sets most of the IM3 of
the CS path. The cubic term, the pole and the output capacitance have a value
for each mode.

In low gain (lg high while en is high) only ``share_p`` and ``share_n`` of
each drain current reach the loads, and the rest is taken from vdd, so the
input side does not change. lg is read as a level with no delay, where the
transistors take up to 45 ns to change mode. Each output's current
falls as the output nears ``vfloor`` (a logistic of width ``vknee``,
normalised to one at the operating point), which is how M3 and M4 leave
saturation at high level. A conductance and a capacitance on rfin complete
the input admittance. The enable is a first-order state that scales both
drain currents and the bias's own supply current.

.. include:: model_parameters.rst

The model bench (``benches/model.py``) fits these from runs of the extracted
cells at each corner:

* From the operating point, the drain currents (coil currents), the load
  resistors (the drop across each over its current), the outputs' levels and
  the bias's own supply current; from a second operating point with en low,
  the sleep current.
* From an ac sweep in each mode, 0.1 GHz steps from 0.4 to 3.0 GHz with 2.3,
  2.4 and 2.5 GHz left out, each path's gm, pole and output capacitance
  (least squares on the logarithm of V(out)/V(rfin)), then the input
  conductance and capacitance. In low gain the fitted gm over the high-gain
  one is the share. The gains at 2.4 GHz that the model rows compare are never
  points of the fit.
* From a 2.4 GHz tone at -30, -24 and -18 dBm in each mode, each path's cubic
  term from its gain against the square of the amplitude at rfin, and, in
  high gain, the square term and the square-law charge from the in-phase and
  quadrature parts of the second harmonic. The cubic terms are then fitted
  through the model, because its square terms compress it too: the model is
  run at the same levels, its compression is read as a cubic, and c3 is moved
  by what is missing, twice.
* From the tone at -12 and -6 dBm in high gain, each output's floor and knee,
  by running the model until its path gains meet the cells' at both levels.
* From an enable edge, the later of the two drain currents' 2 % settling
  times, t, gives tau_bias = t / ln 50.

The bench then runs the model in the same environment in both modes and
prints the gain errors, its wake-up time and its IIP3 from two tones of
-25 dBm at 2.39 and 2.41 GHz. A second bench, ``benches/model_match.py``,
fits the linear part alone from the operating point, the sweeps and the
enable edge, and prints the model's S11 in both modes. S11 depends on the
linear part only, and the fault that loads rfin then reruns in seconds
instead of the whole fit. Two rows of the specification and four of the
project's own judge the model (see Electrical characteristics).
Linearity
---------

``make linearity`` runs the extracted cells and the model fitted from them at
the four locked corners in both modes and writes
``build/linearity/linearity.txt``. The figures below come from its IIP3 and
P1dB runs on commit a82e1a5 (27 minutes on 4 cores) and its IIP2 runs (``make iip2`` and
``make iip2-samples``) on commit 64d5195, both on the cells of commit
e197b55. Input power is the available power of the 50 ohm source, per tone
for two tones, and the output is v(outp) - v(outn) in the bench environment.
P1dB is referred to the gain at -30 dBm. Two tones at 2.39 and 2.41 GHz
(20 MHz apart) are read over 100 ns after 30 ns of settling, and IIP3 is
taken from the worse of the two IM3 products at the higher of two levels.
Between the two levels the IM3 rises by 2.95 to 3.13 dB per dB, and it stands
22 to 40 dB above the largest of the bins at 2.38, 2.40 and 2.42 GHz, which
no odd-order product reaches, so it is not the integrator's floor.

.. list-table:: High gain, two tones of -30 and -25 dBm
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - P1dB, cells (dBm)
     - P1dB, model (dBm)
     - IIP3 at -30 dBm, cells (dBm)
     - IIP3 at -25 dBm, cells (dBm)
     - IIP3, model (dBm)
     - Model less cells (dB)
   * - tt
     - -6.81
     - -6.04
     - 5.87
     - 5.81
     - 6.52
     - 0.70
   * - ss_cold
     - -8.32
     - -7.45
     - 4.45
     - 4.35
     - 4.94
     - 0.59
   * - ss_hot
     - -9.52
     - -8.42
     - 2.98
     - 2.70
     - 3.08
     - 0.38
   * - ff_hot
     - -5.46
     - -5.00
     - 6.77
     - 6.72
     - 7.17
     - 0.45

.. list-table:: Low gain, two tones of -20 and -15 dBm
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - P1dB, cells (dBm)
     - P1dB, model (dBm)
     - IIP3 at -20 dBm, cells (dBm)
     - IIP3 at -15 dBm, cells (dBm)
     - IIP3, model (dBm)
     - Model less cells (dB)
   * - tt
     - 0.32
     - -1.16
     - 7.98
     - 8.10
     - 7.98
     - -0.12
   * - ss_cold
     - 0.75
     - -2.14
     - 6.98
     - 7.40
     - 6.27
     - -1.13
   * - ss_hot
     - -1.62
     - -2.33
     - 6.92
     - 7.02
     - 6.98
     - -0.04
   * - ff_hot
     - 0.06
     - 0.14
     - 9.43
     - 9.34
     - 10.12
     - 0.78

The model's IIP3 is within 1 dB of the cells' at tt and ss_hot in both modes,
and at every corner in high gain. In low gain at ss_cold it is 1.13 dB low,
outside that 1 dB. Low gain gains 2.3 to 4.3 dB of IIP3 over high gain, far
less than the 14 dB gain step, which points to the input devices, which the
mode does not touch, as the source of most of the IM3. Compression is another
matter: with the outputs swinging five times less, P1dB rises from -5.5 to
-9.5 dBm in high gain to about 0 dBm in low gain. The model's P1dB is within
1.10 dB of the cells' in high gain, but 1.48 dB low at tt and 2.89 dB low at
ss_cold in low gain, because there the cubic fitted from -30 to -18 dBm
overstates the compression near 0 dBm. The model's P1dB is therefore not a
figure to design with in low gain.

.. image:: figures/linearity.png

The curves are the single-tone gain at tt of the cells and the model, with
each P1dB marked.

Two out-of-band tones of -25 dBm at 1.0 and 1.4 GHz put their sum product at
2.4 GHz and their difference at 0.4 GHz, both in band. IIP2 is referred to
the input through the gain at the product's frequency, 2 Pin - (P_IM2 -
G(f_IM2)), on the differential output in high gain.

.. list-table:: IIP2, high gain
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Sum, 2.4 GHz (dBm)
     - Difference, 0.4 GHz (dBm)
     - IM2 slope, sum and difference
   * - tt
     - 10.21
     - 9.86
     - 1.98, 1.99
   * - ss_hot
     - 12.11
     - 10.70
     - 1.86, 1.94
   * - tt, 30 mismatch samples
     - 8.58 to 11.86 (mean 10.24, sigma 0.72)
     - 8.31 to 11.13 (mean 9.86, sigma 0.67)
     - 

IIP2 is set by M2's own second-order current. The IM2 on rfin is mostly M1's
own current, which also flows into outp, so the noise-cancelling condition
removes it from the differential output as it removes M1's noise. The design
notes give the split.
Ageing
------

``make ageing`` ages one device or load at a time on the extracted cells in
high gain, at tt and ss_hot, by the method of "CMOS 65 nm wideband LNA
reliability estimation" (Sections IV and V). The figures below come from
that target on commit d81067f, run from a fresh clone with an empty HOME, on
the cells of commit e197b55. A case fails when the gain at 2.4 GHz has lost
3 dB, the band edge has lost 10 %, the noise figure at 2.4 GHz is above
4.5 dB, or S11 is above -8 dB anywhere from 0.4 to 2.5 GHz. The band edge is
the first frequency above 2.4 GHz where the differential gain is 3 dB below
its value at 2.4 GHz (3.22 GHz fresh at both corners).

* Hot-carrier degradation takes a fraction alpha of one device's drain
  current. Every finger of the device gets the same threshold shift, solved
  in the run so that the device keeps (1 - alpha) of its fresh current at the
  aged operating point while the rest of the circuit reacts. The bench checks
  the fall after each solve (the worst error was 0.08 %).
* Soft breakdown is a resistor from gate to drain or from gate to source of
  one device, on the labelled nets of the extracted cells. The paths of M3
  and M4 start on vcas_hg, the gate of four of M3's five units and eight of
  M4's ten. The paper's 10 kohm is run, and the resistance is also searched
  down to the value at which the case fails.
* Electromigration is resistance in series with RL1 or RL2, added between
  the bench's coil and lp1 or lp2.

.. list-table:: Least degradation that fails, and the criterion that fails first
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Device
     - Mechanism
     - tt
     - ss_hot
     - First to fail
   * - M1
     - hot carriers
     - 64.4 %
     - 56.0 %
     - S11 at both
   * - M2
     - hot carriers
     - 69.2 %
     - 18.8 %
     - noise figure at both
   * - M3
     - hot carriers
     - 55.2 %
     - 41.6 %
     - S11 at both
   * - M4
     - hot carriers
     - 36.4 %
     - 10.8 %
     - noise figure at both
   * - M1
     - gate to drain, gate to source
     - 3.01 kohm, 7.35 kohm
     - 17.2 kohm, 31.2 kohm
     - noise figure
   * - M2
     - gate to drain, gate to source
     - 21.6 kohm, 58.1 kohm
     - 176 kohm, 316 kohm
     - noise figure
   * - M3
     - gate to drain, gate to source
     - 472 ohm, 15.2 kohm
     - 7.14 kohm, 21.6 kohm
     - noise figure, or gain and noise figure
   * - M4
     - gate to drain, gate to source
     - 128 ohm, 15.2 kohm
     - 7.14 kohm, 21.6 kohm
     - gain at tt (gate to drain), otherwise noise figure
   * - RL1
     - series resistance
     - 260 ohm
     - 132 ohm
     - noise figure
   * - RL2
     - series resistance
     - 152 ohm
     - 136 ohm
     - gain at tt, noise figure at ss_hot

The paper found 40 % of hot-carrier current loss critical for its design and
its cascodes negligible. In dholna the cascodes are not: M3 or M4 can only
lose current by pushing M1 or M2 out of saturation (about 0.4 V of threshold
shift for 40 %, against 50 mV for M1 and M2), which costs gm2 and with it the
noise cancellation. At 40 % only M4 fails at tt (noise figure 4.69 dB), and
M2 and M4 fail at ss_hot, where the fresh noise figure is 4.33 dB and leaves
0.17 dB to the limit. M1's current loss hardly moves the gain, because rfin
rises as gm1 falls, so M1 fails on the match. A 10 kohm soft breakdown fails
M2 on either path at both corners and M1 at ss_hot. The gate-source paths of
M3 and M4 fail at both corners because they load the shared vcas_hg node and
starve both paths (gain 10.6 dB at tt, 4.6 dB at ss_hot). The band edge never
fails first. The schematic, the low-gain mode, ss_cold and ff_hot, mismatch,
the dump units, lna_bias and a soft breakdown from vcas were not run.
Touchstone files
----------------

``make touchstone`` writes three-port S-parameters of dholna at its pins
(port 1 rfin, 2 outp, 3 outn, each referred to 50 ohm) from 10 MHz to 6 GHz
in 600 linear steps, at the four locked corners in both modes, as
``build/touchstone/dholna_CORNER_MODE.s3p`` (for example
``dholna_tt_low_gain.s3p``). They come from ngspice's ``.sp`` analysis of
the extracted cells and are written with scikit-rf
(``measure/touchstone.py``). The network holds the cells, the top level and
the peaking coils with their series loss on lp1 and lp2, because the outputs
have no DC path without them. rfin is fed by an ideal 10 mH inductor to vss
in place of the choke, and each port is coupled through an ideal 10 uF
capacitor, so no port moves the bias. The source, pad, bond wire, choke and
mixer load stay outside, for the integrator's own models. Each file's ``!``
lines state all of this, with the corner, the mode, the drain currents, the
commit and the command. Note that the ideal feed holds rfin at 0 V, where the
bench's choke with its 2 ohm winding holds it about 5 mV up, so the drain
currents in the files are about 5 % higher than in the benches (2.61 mA
against 2.44 mA for M1 at tt).

The figures below come from ``make touchstone`` on commit a82e1a5 (35 s).
S11 is the greatest from 0.4 to 2.5 GHz, and the other figures are at
2.4 GHz. The last two columns put the pad, bond wire, choke and mixer load
of the bench back around the network, as a check against the ac bench
(which reads -10.56 dB of S11 and 18.30 dB of gain at tt in high gain, and
-10.83 and 4.31 dB in low gain).

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 10 10 10

   * - Corner, mode
     - S11
     - S21
     - S31
     - S22
     - S33
     - S12
     - abs(S21 - S31)
     - S11 with the bench
     - Gain with the bench
   * - tt, high
     - -10.40
     - -0.33
     - 4.51
     - -1.72
     - -3.36
     - -44.3
     - 8.38
     - -10.47
     - 18.29
   * - tt, low
     - -10.46
     - -14.75
     - -9.70
     - -1.87
     - -3.58
     - -57.3
     - -5.86
     - -10.72
     - 4.29
   * - ss_cold, high
     - -10.40
     - -0.84
     - 4.14
     - -1.63
     - -3.01
     - -47.3
     - 7.94
     - -10.67
     - 17.36
   * - ss_cold, low
     - -10.49
     - -15.21
     - -10.00
     - -1.76
     - -3.26
     - -58.4
     - -6.23
     - -10.84
     - 3.36
   * - ss_hot, high
     - -10.35
     - -0.98
     - 3.91
     - -1.62
     - -2.99
     - -46.1
     - 7.73
     - -10.62
     - 17.00
   * - ss_hot, low
     - -10.46
     - -15.30
     - -10.13
     - -1.73
     - -3.20
     - -57.9
     - -6.35
     - -10.83
     - 3.17
   * - ff_hot, high
     - -10.13
     - 0.06
     - 4.37
     - -1.86
     - -3.97
     - -38.0
     - 8.45
     - -9.81
     - 18.86
   * - ff_hot, low
     - -10.09
     - -14.39
     - -9.77
     - -1.99
     - -3.92
     - -54.1
     - -5.77
     - -10.28
     - 5.06

All figures are in dB. The outputs are poorly matched to 50 ohm (S22 and S33
of -1.6 to -4.0 dB), as expected of outputs designed to drive a mixer's
250 fF. Both reference planes sit at dholna's pins. The files carry no
mismatch.
Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Drawn area (bounding box)
     - Contents
   * - lna_core
     - 31,217 um2
     - M1 to M4 with the dump units, RL1 and RL2, Cc, the lg drivers,
       padding and decoupling
   * - lna_bias
     - 25,018 um2
     - beta multiplier with the low-power switch, vg and vcas, start-up,
       power-down, timer

.. image:: figures/lna_core_layout.png

.. image:: figures/lna_bias_layout.png

M1 and M2 are interleaved 1:2 from common six-finger units in isolated
p-wells, with the cascodes in a second row in the same common-centroid order.
Each steering unit and its dump unit are one device of twelve fingers that
share the source strip between them, with the dump fingers outside. The lg
drivers (transmission gates from vcas, each PMOS half of 36 fingers in an
n-well of its own on vcas) sit left of the loads, under a row of three
30 x 40 um MIMs on vcas and one 30 x 30 um MIM on vg. RL1 and RL2 are one
interdigitated array of res_high_po units.

lna_bias is four rows about 190 um wide, so that it can stack on lna_core.
Its beta multiplier's pair is a row of isolated p-wells under one
deep n-well, one unit to a well in common-centroid order, mn1's four single
fingers with their wells on vss and mn4's sixteen four-finger units with
their wells on src4. The PMOS diodes and their copies alternate in one row
with dummies at both ends, each unit with its 2.85/14 res_high_po source
resistor beside it.

The p-well to deep n-well junctions are carried in the undrawn top level
(``circuits/dholna.spice``), sized from the drawn wells, because Magic does
not extract them as devices. The layout PNGs are made by ``make figures``.

Open items
----------

Every row of the specification and every row of the project's own is met,
and ``signoff/pending`` holds no row. These points stay open:

* The model's IIP3 in low gain at ss_cold is 1.13 dB below the cells', and
  its low-gain P1dB is up to 2.9 dB low (see Linearity). The model's P1dB in
  low gain is not a figure to design with.
* The high-gain noise figure at ss_hot has 0.17 dB of margin, so the ageing
  record fails there on noise figure at 10.8 % of hot-carrier current loss in
  M4 and 18.8 % in M2.
* At ss_hot the IIP2 products fall by 11.2 dB for 6 dB less input instead of
  12 dB, which we have not looked into.
* The antenna and density rules are not run, because the sign-off does not
  run them for these cells.
* The gain imbalance is stated at the typical corner. Over 30 mismatch
  samples at the slow corners it reaches 1.12 dB at 3 sigma in high gain
  (ss_hot) and 1.47 dB with lp high (ss_cold), by ``make balance-corners``
  on commit a01d0fc (README).
* The low-power mode is not in this datasheet or in the model yet. Its
  thinnest margin is the gain imbalance over 30 mismatch samples at tt,
  0.34 to 0.90 dB against 1 dB (README).
