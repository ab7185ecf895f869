dholna datasheet
================

dholna is a power-gated, noise-cancelling balun LNA on SKY130 for the
402 MHz to 2.5 GHz receiver of a wearable patch chip. It takes a single-ended
50 ohm antenna input and gives a balanced pair to a passive I/Q mixer, with
about 18 dB of gain and a noise figure under 4.3 dB. With en low it draws well
under a microamp, and both drain currents are back within 2 % of their final
value less than 0.75 us after en rises.

A common-gate device (M1) matches the input at gm1 = 1/Rs and drives outp. A
common-source device (M2, twice M1) is driven from the same node through a
16 pF coupling capacitor and gives the antiphase output on outn. Because
RL1 = Rs gm2 RL2, M1's channel noise appears in phase on both outputs and
cancels at the differential output. Both stages are cascoded, and their loads
are res_high_po units in a 2:1 ratio with shunt-peaking coils outside the
chip. A constant-gm beta multiplier holds gm1 near 20 mS over the corners, and
a fast-charge switch across M2's gate resistor keeps that RC out of the
wake-up. dholna has no clocked logic (the enable buffer and the fast-charge
timer are transistors inside the bias cell), so there is no synthesis, timing
view or logic fault.

Block diagram
-------------

::

                 vdd                                   vdd
                  |                                     |
            L1 16 nH (external)                   L2 8 nH (external)
                  | lp1                                 | lp2
            RL1 300 ohm                           RL2 150 ohm
                  +------ outp --> mixer               +------ outn --> mixer
        vcas ---| M3                          vcas ---| M4
                  |                                     |
          vg ---| M1, common gate         +---------| M2, common source
                  |                       |             |
   Rs -- pad, bond wire -- rfin --- Cc 16 pF           vss
     |                                    |
   choke (external)          vg --- Rb ---+   fast-charge switch across Rb (fc)
     |
    vss                   en --> lna_bias --> vg, vcas, fc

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
     - 50 ohm input, to the source of M1. M1's bias current (2.2 mA at tt)
       leaves through this pin and must return to vss through an external
       choke. The pin sits a few millivolts above vss.
   * - outp
     - RF output
     - In-phase output (common-gate path), about 1.08 V DC at tt.
   * - outn
     - RF output
     - Antiphase output (common-source path), about 1.03 V DC at tt.
   * - lp1
     - supply
     - Top of RL1. Connect the 16 nH peaking coil from vdd. It carries M1's
       drain current.
   * - lp2
     - supply
     - Top of RL2. Connect the 8 nH peaking coil from vdd. It carries M2's
       drain current (4.7 mA at tt).
   * - en
     - digital input
     - Enable, active high, at vdd levels. Low puts dholna to sleep.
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
   * - en driver
     - 0.2 ns edges behind 1 kohm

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
       the timer has run, 0.40 to 0.71 us later. Both drain currents are within
       2 % of final by 0.73 us at the slowest corner.
   * - en falls
     - The pull-downs take every gate off and the timer is cleared, so a
       short sleep still gets a full fast-charge time.
   * - vdd ramps with en high
     - The start-up branch brings the beta multiplier up.

Electrical characteristics
--------------------------

The figures come from ``make signoff`` on commit a044603. Both cells were
drawn by their Magic scripts, passed DRC and LVS, and every transistor bench
simulated their extracted netlists (capacitance only). Typical is tt. Minimum
and maximum are taken over the four locked corners, except where a row is
judged at one corner. Rows marked model are figures of the Verilog-A model,
fitted at each corner from the same extracted cells. The margin is the
distance from the limit to the worst figure.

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
     - 17.07 (ss_hot)
     - 18.39
     - 19.16 (ff_hot)
     - at least 11
     - 6.07
     - extracted
   * - Noise figure at 2.4 GHz (dB)
     - 3.59 (ss_cold)
     - 3.61
     - 4.25 (ss_hot)
     - at most 4.5
     - 0.25
     - extracted
   * - S11, greatest from 0.4 to 2.5 GHz (dB)
     - -10.82 (tt)
     - -10.82
     - -10.33 (ff_hot)
     - at most -8
     - 2.33
     - extracted
   * - Input reflection, 10 MHz to 20 GHz, with the mixer load (dB)
     - -0.35 (ff_hot)
     - -0.34
     - -0.33 (ss_cold)
     - at most 0
     - 0.33
     - extracted
   * - Phase margin of the bias loop (deg)
     - 71.8 (ff_hot)
     - 74.7
     - 77.0 (ss_cold)
     - at least 45
     - 26.8
     - extracted
   * - Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples (dB)
     - -0.23
     -
     - 0.27
     - within 1
     - 0.73
     - extracted, tt
   * - Phase error at 2.4 GHz, same samples (deg)
     - 1.0
     -
     - 3.1
     - reported
     -
     - extracted, tt
   * - Power, enabled (mW)
     -
     - 13.65
     -
     - at most 23
     - 9.35
     - extracted, tt
   * - Power-down current (uA)
     -
     -
     - 0.078
     - at most 2
     - 1.92
     - extracted, ff_hot
   * - Wake-up, en edge until both drain currents stay within 2 % (us)
     - 0.11 (ff_hot)
     - 0.18
     - 0.73 (ss_cold)
     - at most 2
     - 1.27
     - extracted
   * - Whole circuit from sleep, 2.4 GHz tone gain 2.0 to 2.1 us after en (dB)
     - 17.43 (ss_hot)
     - 18.73
     - 19.49 (ff_hot)
     - at least 11
     - 6.43
     - extracted
   * - M1 current after a 50 us supply ramp with en high (mA)
     - 1.62 (ss_cold)
     - 2.17
     - 2.95 (ff_hot)
     - at least 1
     - 0.62
     - extracted
   * - Model gain less transistor gain at 2.4 GHz (dB)
     - 0.067 (ss_hot)
     - 0.081
     - 0.124 (ff_hot)
     - within 0.5
     - 0.376
     - model against extracted
   * - IIP3 at 2.4 GHz, two tones (dBm), stretch row
     - 4.26 (ss_hot)
     - 8.49
     - 8.65 (ff_hot)
     - at least -12
     - 16.3
     - model
   * - Model S11, greatest from 0.4 to 2.5 GHz (dB), own row
     - -10.76 (tt)
     - -10.76
     - -10.33 (ff_hot)
     - at most -8
     - 2.33
     - model
   * - Model bias time constant (us), own row
     - 0.029 (ff_hot)
     - 0.046
     - 0.187 (ss_cold)
     - at most 0.511
     - 0.324
     - model

The noise figure is judged at 2.4 GHz. Over the whole band it stays under
4.30 dB at every corner (3.87 dB at tt), highest at 0.4 GHz at ff_hot and at
2.5 GHz at ss_hot.

The two rows of the project's own carry limits of the specification over to
the model. The model's S11 has the input match limit. The bias time constant
is bounded by 2 us over ln 50 (0.511 us), the longest first-order time
constant that lets both drain currents settle to 2 % within the wake-up
limit.

Each drawn cell also has a configuration of its own, which runs DRC, LVS and
extraction and one row on that cell alone (``make signoff`` on commit
a044603).

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Row
     - Limit
     - Extracted
   * - Gain of lna_core alone at 2.4 GHz, bias held by the bench
     - at least 11 dB
     - 18.82 dB at tt, 17.35 dB at ss_hot
   * - lna_bias, en edge until vg stays within 2 % of its final value
     - at most 1 us
     - 0.054 us at tt, 0.087 us at ss_cold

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
     - gain imbalance (1.22 to 1.73 dB at 3 sigma)
   * - rfin_wire_load
     - the estimated wire load on rfin typed as 500 fF instead of 50 fF in
       the top level
     - the model's S11 (-7.61 to -7.23 dB over the four corners), after the
       model was refitted from the faulted netlist
   * - m1_well_tap_on_vss
     - the p-taps of M1's wells on the vss track, layout only
     - LVS of lna_core

Curves
------

Gain, S11 and noise figure are drawn at the four locked corners from the runs
of ``make signoff`` on commit a044603, extracted. The PNGs are made by
``make curves`` (``doc/figures/curves_png.py``) from those runs.

.. image:: figures/gain.png

.. image:: figures/s11.png

.. image:: figures/noise_figure.png

The wake-up transient shows both drain currents after en rises, from the same
run.

.. image:: figures/wake.png

The histogram holds the gain imbalance at 2.4 GHz of 200 fixed-seed mismatch
samples at tt, from ``make balance-200`` on commit 53f6f7d on the extracted
cells. No sample came near the limit (-0.19 to 0.23 dB, sigma 0.080 dB). The
balance bench and both cells are unchanged since that commit.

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
     - 22.8, 45.6
     - 19.8 to 24.8, 40.3 to 47.3
   * - tau_p, tau_n
     - pole of each path (ps)
     - 9.6, 12.2
     - 7.4 to 11.4, 8.7 to 15.3
   * - rload_p, rload_n
     - load resistors (ohm)
     - 299, 150
     - 262 to 345, 131 to 173
   * - cout_p, cout_n
     - capacitance on each output, the mixer's excluded (fF)
     - 115, 478
     - 110 to 123, 437 to 531
   * - c3_p, c3_n
     - cubic term of each path (1/V^2)
     - -9.0, -2.7
     - -12.3 to -8.1, -8.7 to -1.4
   * - gx, cin
     - input conductance beside the CG current (mS), input capacitance (fF)
     - 0.86, 1058
     - 0.75 to 1.16, 1057 to 1067
   * - idrain_p, idrain_n
     - drain currents, enabled (mA)
     - 2.19, 4.67
     - 1.64 to 2.98, 3.47 to 6.38
   * - ibias
     - supply current of the bias, enabled (mA)
     - 0.54
     - 0.41 to 0.71
   * - isleep
     - supply current with en low (uA)
     - 0.001
     - 0.0003 to 0.077
   * - tau_bias
     - time constant from en to both drain currents (us)
     - 0.046
     - 0.029 to 0.187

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
-25 dBm at 2.39 and 2.41 GHz. In the run above it took 26 to 48 s a corner.

The model follows the transistors closely in the small-signal rows. Its gain
at 2.4 GHz is 0.07 to 0.12 dB high, its S11 is within 0.13 dB of the
transistors' worst figure, and its wake-up time is within 1 % of theirs,
because tau_bias is set from that time.

Linearity
---------

``make linearity`` sweeps the model at tt and records every point in
``build/linearity/linearity.txt``. It also runs the extracted cells at two of
those points for comparison. The figures below come from that target on
commit a044603.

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
and coupling networks at the tone spacing. Use 6 dBm as the IIP3 at tt, and
do not use the model's P1dB. The cubic terms themselves are known only to a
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
     - 17,012 um2
     - M1 to M4, RL1 and RL2, Cc, padding and decoupling
   * - lna_bias
     - 13,577 um2
     - beta multiplier, vg and vcas, start-up, power-down, timer

.. image:: figures/lna_core_layout.png

.. image:: figures/lna_bias_layout.png

M1 and M2 are interleaved 1:2 from common six-finger units in isolated
p-wells, with the cascodes in a second row in the same order. RL1 and RL2 are
one interdigitated array of res_high_po units. The p-well to deep n-well
junctions are carried in the undrawn top level (``circuits/dholna.spice``),
sized from the drawn wells, because Magic does not extract them as devices.
The layout PNGs are made by ``make figures``.

Open items
----------

Every row of the specification is met, and ``signoff/pending`` holds no
row. These points stay open:

* On the extracted cells the transient does not rest at the DC operating
  point. At tt a transient started from the operating point settles with
  2.5 % more drain current in M1 (trapezoidal integration), less with gear,
  and moves with the time step, while the schematic holds its operating
  point. The ac and noise rows use the operating point and the wake-up rows
  the transient. The cause is not found yet.
* The model's IIP3 and compression are optimistic, see Linearity.
* The antenna and density rules are not run, because the sign-off does not
  run them for these cells.
