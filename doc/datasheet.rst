dholna datasheet
================

dholna is a power-gated, noise-cancelling balun LNA on SKY130 for the
402 MHz to 2.5 GHz receiver of a wearable patch chip. It takes a single-ended
50 ohm antenna input and gives a balanced pair to a passive I/Q mixer, with
about 18 dB of gain and a noise figure at most 4.3 dB. With en low it draws well
under a microamp, and both drain currents are back within 2 % of their final
value less than 0.7 us after en rises. A low-gain mode, selected by the
static pin lg, lowers the gain by about 14 dB for strong interferers while
the input stays matched.

A common-gate device (M1) matches the input at gm1 = 1/Rs and drives outp. A
common-source device (M2, twice M1) is driven from the same node through a
16 pF coupling capacitor and gives the antiphase output on outn. Because
RL1 = Rs gm2 RL2, M1's channel noise appears in phase on both outputs and
cancels at the differential output. Both stages are cascoded, and their loads
are res_high_po units in a 2:1 ratio with shunt-peaking coils outside the
chip. A constant-gm beta multiplier holds gm1 near 20 mS over the corners, and
a fast-charge switch across M2's gate resistor keeps that RC out of the
wake-up. In low gain, four of M3's five units and eight of M4's ten hand their
share of the drain current to dump units whose drains are on vdd, so one
fifth of each path's current reaches its load. M1, M2, their bias and the
input node do not move, so the match and the noise-cancelling ratio hold,
and both paths are steered by the same unit count, so they stay balanced.
dholna has no clocked logic (the enable buffer, the fast-charge timer and the
lg drivers are static CMOS), so there is no synthesis, timing view or logic
fault.

The figures of this datasheet come from ``make signoff`` on commit f445429,
before the bias was matched over mismatch and the cascode headroom shared.
The present cells (larger beta-multiplier pair at K = 16, lower vcas,
transmission-gate drivers) read the figures of the README's results table,
from ``make signoff`` on commit e197b55. The datasheet is to be rewritten on
those cells together with the model of both modes.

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

    lg --> inverters supplied from vcas --> vcas_hg (vcas in high gain, vss in low gain)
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
     - 50 ohm input, to the source of M1. M1's bias current (2.3 mA at tt)
       leaves through this pin and must return to vss through an external
       choke. The pin sits a few millivolts above vss.
   * - outp
     - RF output
     - In-phase output (common-gate path), about 1.03 V DC at tt in high gain
       and 1.65 V in low gain.
   * - outn
     - RF output
     - Antiphase output (common-source path), about 0.97 V DC at tt in high gain
       and 1.64 V in low gain.
   * - lp1
     - supply
     - Top of RL1. Connect the 16 nH peaking coil from vdd. It carries M1's
       drain current.
   * - lp2
     - supply
     - Top of RL2. Connect the 8 nH peaking coil from vdd. It carries M2's
       drain current (5.0 mA at tt).
   * - en
     - digital input
     - Enable, active high, at vdd levels. Low puts dholna to sleep.
   * - lg
     - digital input
     - Low-gain select, active high, at vdd levels, static. High steers four
       fifths of each drain current to vdd, which lowers the gain by about
       14 dB. Any level is allowed while en is low.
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
     - 1.62 to 1.98 V, ideal at the pad (on-chip decoupling is dholna's)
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
       the timer has run, 0.39 to 0.69 us later. Both drain currents are within
       2 % of final by 0.69 us at the slowest corner.
   * - en falls
     - The pull-downs take every gate off and the timer is cleared, so a
       short sleep still gets a full fast-charge time.
   * - vdd ramps with en high
     - The start-up branch brings the beta multiplier up.
   * - en glitch (a short low pulse)
     - The timer is cleared faster than vg is pulled down, so any glitch that
       moves vg also restarts the fast charge. Both drain currents are back
       within 2 % 0.51 us after a 3 ns pulse at the slowest corner.
   * - lg toggled while enabled
     - Either edge moves both drain currents to their new state within 2 % in
       at most 0.37 us (ss_cold). vcas dips by 0.28 to 0.37 V while the newly
       driven node's decoupling charges, and the input match does not move.
   * - lg during sleep
     - Ignored. Both switched nodes are pulled to vss while en is low, and the
       supply current with lg high stays at 0.10 uA at ff_hot. The mode that
       lg selects applies from the next enable edge.

Electrical characteristics
--------------------------

The figures come from ``make signoff`` on commit f445429. Both cells were
drawn by their Magic scripts, passed DRC and LVS, and every transistor bench
simulated their extracted netlists (capacitance only). Typical is tt. Minimum
and maximum are taken over the four locked corners, except where a row is
judged at one corner. Rows marked model are figures of the Verilog-A model,
fitted at each corner from the same extracted cells, and rows marked own are
the project's own, with the limits of the design plan. The margin is the
distance from the limit to the worst figure.

High gain (lg low)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 13 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Margin
     - Source
   * - Gain, least from 0.4 to 2.5 GHz (dB)
     - 16.50 (ss_hot)
     - 17.90
     - 18.60 (ff_hot)
     - at least 11
     - 5.50
     - extracted
   * - Noise figure at 2.4 GHz (dB)
     - 3.63 (ss_cold)
     - 3.65
     - 4.30 (ss_hot)
     - at most 4.5
     - 0.20
     - extracted
   * - Noise figure at 2.4 GHz at ss_hot, with the dump units (dB), own
     -
     -
     - 4.30
     - at most 4.35
     - 0.05
     - extracted, ss_hot
   * - S11, greatest from 0.4 to 2.5 GHz (dB)
     - -10.73 (tt)
     - -10.73
     - -10.10 (ff_hot)
     - at most -8
     - 2.10
     - extracted
   * - Input reflection, 10 MHz to 20 GHz, with the mixer load (dB)
     - -0.35 (ff_hot)
     - -0.34
     - -0.33 (ss_cold)
     - at most 0
     - 0.33
     - extracted
   * - Phase margin of the bias loop (deg)
     - 72.2 (ff_hot)
     - 74.9
     - 77.2 (ss_cold)
     - at least 45
     - 27.2
     - extracted
   * - Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples (dB)
     - 0.02
     -
     - 0.86
     - within 1
     - 0.14
     - extracted, tt
   * - Phase error at 2.4 GHz, same samples (deg)
     - 2.3
     -
     - 4.0
     - reported
     -
     - extracted, tt
   * - Power, enabled (mW)
     -
     - 14.25
     -
     - at most 23
     - 8.75
     - extracted, tt
   * - Power-down current (uA)
     -
     -
     - 0.079
     - at most 2
     - 1.92
     - extracted, ff_hot
   * - Wake-up, en edge until both drain currents stay within 2 % (us)
     - 0.10 (ff_hot)
     - 0.16
     - 0.69 (ss_cold)
     - at most 2
     - 1.31
     - extracted
   * - Recovery from a 3 ns low pulse on en (us), own
     - 0.09 (ff_hot)
     - 0.13
     - 0.51 (ss_cold)
     - at most 2
     - 1.49
     - extracted
   * - Whole circuit from sleep, 2.4 GHz tone gain 2.0 to 2.1 us after en (dB)
     - 16.86 (ss_hot)
     - 18.25
     - 18.94 (ff_hot)
     - at least 11
     - 5.86
     - extracted
   * - M1 current after a 50 us supply ramp with en high (mA)
     - 1.77 (ss_cold)
     - 2.34
     - 3.21 (ff_hot)
     - at least 1
     - 0.77
     - extracted
   * - Move of either drain current in 200 ns of transient from the operating point (%), own
     -
     - 0.000
     - 0.000 (ss_hot)
     - at most 0.2
     - 0.2
     - extracted, tt and ss_hot
   * - Drain currents, schematic against extracted cells (%), own
     -
     - 0.000
     - 0.000
     - within 1
     - 1
     - schematic and extracted
   * - Model gain less transistor gain at 2.4 GHz (dB)
     - 0.091 (ss_hot)
     - 0.098
     - 0.137 (ff_hot)
     - within 0.5
     - 0.363
     - model against extracted
   * - IIP3 at 2.4 GHz, two tones (dBm), stretch row
     - 1.38 (ss_hot)
     - 7.27
     - 7.79 (ff_hot)
     - at least -12
     - 13.4
     - model
   * - Model S11, greatest from 0.4 to 2.5 GHz (dB), own
     - -10.68 (tt)
     - -10.68
     - -10.12 (ff_hot)
     - at most -8
     - 2.12
     - model
   * - Model bias time constant (us), own
     - 0.026 (ff_hot)
     - 0.042
     - 0.177 (ss_cold)
     - at most 0.511
     - 0.334
     - model

Low gain (lg high)
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 13 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Margin
     - Source
   * - Gain at 2.4 GHz (dB)
     - 3.06 (ss_hot)
     - 4.24
     - 5.15 (ff_hot)
     - reported
     -
     - extracted
   * - Gain step at 2.4 GHz, high gain less low gain (dB), own
     - 13.81 (ff_hot)
     - 14.02
     - 14.06 (ss_cold)
     - 12 to 16
     - 1.81
     - extracted
   * - S11, greatest from 0.4 to 2.5 GHz (dB), own
     - -10.93 (tt)
     - -10.93
     - -10.50 (ff_hot)
     - at most -8
     - 2.50
     - extracted
   * - Noise figure at 2.4 GHz (dB), own
     - 12.58 (ss_cold)
     - 12.79
     - 13.67 (ss_hot)
     - at most 15
     - 1.33
     - extracted
   * - Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples (dB), own
     - -0.78
     -
     - 0.53
     - within 1
     - 0.22
     - extracted, tt
   * - Phase error at 2.4 GHz, same samples (deg)
     - 0.7
     -
     - 2.4
     - reported
     -
     - extracted, tt
   * - Mode change, lg edge until both drain currents stay within 2 %, either edge (us), own
     - 0.19 (ff_hot)
     - 0.28
     - 0.37 (ss_cold)
     - at most 0.5
     - 0.13
     - extracted
   * - Power-down current with lg high (uA), own
     -
     -
     - 0.100
     - at most 2
     - 1.90
     - extracted, ff_hot

The noise figure is judged at 2.4 GHz. Over the whole band it stays under
4.37 dB at every corner in high gain (3.91 dB at tt), highest at 0.4 GHz at
ff_hot and at 2.5 GHz at ss_hot. In low gain it reaches 15.5 dB at 0.4 GHz at
ff_hot, where the row does not judge it. In low gain the drain currents fall
to one fifth in the loads (0.45 and 0.95 mA at tt), so the outputs sit higher
(about 1.65 V at tt) and compress later. Power at ff_hot reads 21.6 mW, which
no row judges (the specification states power at tt).

The rows of the project's own carry limits of the specification or of the
design plan. The model's S11 has the input match limit. The bias time
constant is bounded by 2 us over ln 50 (0.511 us), the longest first-order
time constant that lets both drain currents settle to 2 % within the wake-up
limit. The low-gain rows and the 4.35 dB for the high-gain noise figure with
the dump units are the plan's targets for the mode.

Each drawn cell also has a configuration of its own, which runs DRC, LVS and
extraction and one row on that cell alone (``make signoff`` on commit
f445429).

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Row
     - Limit
     - Extracted
   * - Gain of lna_core alone at 2.4 GHz, bias held by the bench
     - at least 11 dB
     - 18.21 dB at tt, 16.72 dB at ss_hot
   * - lna_bias, en edge until vg stays within 2 % of its final value
     - at most 1 us
     - 0.052 us at tt, 0.083 us at ss_cold

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and
each was caught in the run above.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Fault
     - Slip
     - Caught by
   * - m1_body_on_vss
     - M1's bodies on vss, in the schematic and the layout script
     - gain imbalance (1.47 to 2.35 dB at 3 sigma)
   * - m4_steering_unit_on_vcas
     - one of M4's steering units left with its gate on vcas, in the schematic
       and the layout script
     - gain imbalance in low gain (-3.18 to -2.00 dB at 3 sigma)
   * - rfin_wire_load
     - the estimated wire load on rfin typed as 500 fF instead of 50 fF in
       the top level
     - the model's S11 (-7.63 to -7.30 dB over the four corners), after the
       model was refitted from the faulted netlist
   * - m1_well_tap_on_vss
     - the p-taps of M1's wells on the vss track, layout only
     - LVS of lna_core

Curves
------

Gain, S11 and noise figure in high gain are drawn at the four locked corners
from the runs of ``make signoff`` on commit f445429, extracted. The PNGs are
made by ``make curves`` (``doc/figures/curves_png.py``) from those runs.

.. image:: figures/gain.png

.. image:: figures/s11.png

.. image:: figures/noise_figure.png

The wake-up transient shows both drain currents after en rises, from the same
run.

.. image:: figures/wake.png

The histogram holds the high-gain imbalance at 2.4 GHz of 200 fixed-seed
mismatch samples at tt, from ``make balance-200`` on commit f445429 on the
extracted cells. The samples span 0.14 to 1.95 dB (mean 0.42 dB, sigma
0.15 dB, so -0.03 to 0.87 dB at 3 sigma). One sample lies outside the 1 dB
limit, at 1.95 dB, with the next at 0.98 dB. Its bias current is among the
highest of the set, and M4 is at the edge of triode there (design notes). The
row judges mean and 3 sigma of 30 samples, which the design meets. In low
gain the same samples span -0.82 to 0.34 dB (mean -0.12 dB, sigma 0.21 dB) and
none is outside the limit.

.. image:: figures/imbalance_histogram.png

Verilog-A model
---------------

``model/dholna.va`` is a behavioural model of dholna with the same pins. It is
compiled by OpenVAF during ``make`` into ``build/model/dholna.osdi`` and is
loaded in ngspice with ``pre_osdi``. It models the IP alone, so the coils,
choke, pad and load of the bench stay outside it, as for the transistors.

Each path is a transconductance behind one pole, feeding its load resistor
and an output capacitance. The CG current flows from outp into rfin, so it
sets most of the input conductance, and its cubic term reaches the input
node as it does in M1. The CS current flows from outn to vss. A conductance
and a capacitance on rfin complete the input admittance. The enable is a
first-order state that scales both drain currents and the bias's own supply
current. A compressive cubic is written as a tanh with the same cubic term,
so the model saturates instead of folding back at large inputs.

.. list-table::
   :header-rows: 1
   :widths: 18 47 17 18

   * - Parameter
     - Meaning
     - tt
     - Range over corners
   * - gm_p, gm_n
     - transconductance of the CG and CS paths (mS)
     - 23.6, 47.5
     - 20.6 to 25.6, 42.0 to 49.1
   * - tau_p, tau_n
     - pole of each path (ps)
     - 11.6, 14.0
     - 8.6 to 14.1, 9.9 to 17.5
   * - rload_p, rload_n
     - load resistors (ohm)
     - 299, 150
     - 262 to 345, 131 to 173
   * - cout_p, cout_n
     - capacitance on each output, the mixer's excluded (fF)
     - 130, 543
     - 126 to 139, 497 to 607
   * - c3_p, c3_n
     - cubic term of each path (1/V^2)
     - -10.2, -4.3
     - -19.5 to -8.5, -19.1 to -2.6
   * - gx, cin
     - input conductance beside the CG current (mS), input capacitance (fF)
     - 1.06, 1118
     - 0.97 to 1.42, 1118 to 1124
   * - idrain_p, idrain_n
     - drain currents, enabled (mA)
     - 2.34, 5.00
     - 1.77 to 3.21, 3.75 to 6.90
   * - ibias
     - supply current of the bias, enabled (mA)
     - 0.58
     - 0.44 to 0.78
   * - isleep
     - supply current with en low (uA)
     - 0.001
     - 0.0004 to 0.077
   * - tau_bias
     - time constant from en to both drain currents (us)
     - 0.042
     - 0.026 to 0.177

The parameters come from the model bench in ``make signoff`` on commit
f445429. The model has no lg pin yet and is fitted in high gain.

The model bench (``benches/model.py``, run by the sign-off at every corner)
simulates the extracted cells and fits the parameters from those runs:

* From the operating point, the drain currents (coil currents), the load
  resistors (drop across each over its current) and the bias's own supply
  current. From a second operating point with en low, the sleep current.
* From an ac sweep, 0.1 GHz steps from 0.4 to 3.0 GHz with 2.3, 2.4 and
  2.5 GHz left out, each path's gm, pole and output capacitance (least
  squares on the logarithm of V(out)/V(rfin), so magnitude and phase count
  alike), then the input conductance and capacitance from the admittance into
  rfin. The gain at 2.4 GHz that the model_gain row compares is never a
  point of the fit.
* From a 2.4 GHz tone at -30, -24 and -18 dBm, each path's gain from rfin
  against the square of the amplitude at rfin gives its cubic term.
* From an enable edge, the later of the two drain currents' 2 % settling
  times, t, gives tau_bias = t / ln 50.

The bench then simulates the model in the same environment and prints the
gain error, the model's S11, its wake-up time and its IIP3 from two tones of
-25 dBm at 2.39 and 2.41 GHz.

The model follows the transistors closely in the small-signal rows. Its gain
at 2.4 GHz is 0.09 to 0.14 dB high, its S11 is within 0.05 dB of the
transistors' worst figure, and its wake-up time is within 1 % of theirs,
because tau_bias is set from that time.

Linearity
---------

``make linearity`` sweeps the model at tt and records every point in
``build/linearity/linearity.txt``. It also runs the extracted cells at two of
those points for comparison. The figures below come from that target on
commit a044603, before the low-gain mode, the per-finger schematic, the
junction card and the shorter RB, and were not rerun since.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at 2.4 GHz, tt
     - Model
     - Transistors, extracted
   * - Small-signal gain (dB)
     - 18.83
     - 18.75
   * - IIP3, lines of slope 1 and 3 fitted from -40 to -25 dBm (dBm)
     - 8.50
     -
   * - IIP3 from two tones of -25 dBm at 2.39 and 2.41 GHz (dBm)
     - 8.49
     - 6.13
   * - Input P1dB (dBm)
     - -0.60
     -
   * - Compression at -0.6 dBm input (dB)
     - 1.0
     - 4.7

The model's IIP3 is about 2.4 dB higher than that of the transistors, and its
compression at high level is far too soft. The model carries one memoryless
cubic per path, fitted from single-tone compression, while the transistors'
IM3 sidebands differ in size and phase, which points to memory in the bias
and coupling networks at the tone spacing. The transistor figures of this
record belong to the cells before the mode and the shorter RB, and the
model's P1dB is not a figure to design with. The cubic terms themselves are known only to a
few percent, because the compression at the lowest fitting level is about the
size of the integration error (c3 of the CG path moved by 6 % at tt between
integration methods). The design notes give the details.

.. image:: figures/linearity.png

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Drawn area (bounding box)
     - Contents
   * - lna_core
     - 21,768 um2
     - M1 to M4 with the dump units, RL1 and RL2, Cc, lg drivers, padding
       and decoupling
   * - lna_bias
     - 13,604 um2
     - beta multiplier, vg and vcas, start-up, power-down, timer

.. image:: figures/lna_core_layout.png

.. image:: figures/lna_bias_layout.png

M1 and M2 are interleaved 1:2 from common six-finger units in isolated
p-wells, with the cascodes in a second row in the same common-centroid order.
Each steering unit and its dump unit are one device of twelve fingers that
share the source strip between them, with the dump fingers outside. RL1 and
RL2 are one interdigitated array of res_high_po units. The p-well to deep
n-well junctions are carried in the undrawn top level
(``circuits/dholna.spice``), sized from the drawn wells, because Magic does
not extract them as devices. The layout PNGs are made by ``make figures``.

Open items
----------

Every row of the specification and every row of the project's own is met,
and ``signoff/pending`` holds no row. These points stay open:

* The model does not carry the low-gain mode, and its IIP3 and compression
  are optimistic against the transistors (see Linearity). Its IIP3 at ss_hot
  fell from 4.26 to 1.38 dBm with the redrawn cells, which we have not looked
  into.
* One of 200 mismatch samples reads 1.95 dB of high-gain imbalance (see
  Curves).
* At the crossing ss_hot_low_rc the gain step is 12.08 dB, 0.08 dB inside its
  12 dB bound, probably because M4 nears triode in high gain at the higher
  current there (not probed).
* The dump units cost 0.13 dB of high-gain noise figure at ss_hot, more than
  the 0.1 dB planned. The absolute figure meets its 4.35 dB row.
* The antenna and density rules are not run, because the sign-off does not
  run them for these cells.
