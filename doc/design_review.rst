Design review
=============

The plan was reviewed before design work by readers who had no part in it
and were given only the specification and the plan. They worked concrete
cases through by hand and ran no simulation. Every finding was checked
against the plan and the kit's model files, and the plan was fixed before
the first cell was written. The table keeps each finding with the run or
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt without mismatch, M1 has its source on rfin and its body on
       vss, so it passes (gm1 + gmb1) vx. With dVth/dVsb near 0.37 for the
       kit's 0.15 um nfet, gmb1 is 25 to 37 % of gm1 and outp sits 1.9 to
       2.7 dB above outn. The input match does not show it.
     - serious
     - M1's units sit in isolated p-wells (deep n-well on vdd) with their
       body on rfin. M2's units sit in identical wells with their body on
       vss, and the units of both alternate in one row. The wells'
       junctions are carried in the top level with the kit's p-well to deep
       n-well model, sized from the drawn wells (R12).
     - balance bench at tt with mismatch in the sign-off, and without by
       ``signoff sim ... balance --samples 0``; ``make oppoint`` prints gm,
       gmbs and gds of one unit of M1 to M4; the planted fault
       m1_body_on_vss must fail the imbalance row
   * - R2
     - At 70 C ngspice runs the 50 ohm source at the circuit temperature
       (an instance temp does not move a resistor's noise), so the noise
       figure reads up to 0.45 dB low at the hot corners.
     - serious
     - The measurement refers the source's share of the output noise to
       290 K: F = (N - Ns(T) + Ns(290 K)) / Ns(290 K) with Ns = 4kT Rs abs(A)^2.
     - pytest: a matched 6.02 dB attenuator reads 6.02 dB at 290 K and
       6.58 dB at 70 C, and the unreferred formula is shown to read wrong.
       The plan's 6.56 dB for the hot case was a slip, see the design notes.
   * - R3
     - At tt and 2.4 GHz, Cc sized on M2's intrinsic Cgs loses 0.4 to
       0.5 dB on outn, because overlap and the Miller part across the
       cascode make M2's gate 220 to 290 fF.
     - moderate
     - Cc is sized on M2's simulated loaded gate (365 fF at tt), so Cc is
       16 pF, bottom plate on rfin. That is 43 times the gate at tt but 37
       times at ff_hot, short of the 40 the plan asked for. The loss there
       is -0.23 dB, inside the -0.25 dB that covers this row.
     - ac bench, figure cs_gate_coupling_2g4_db, at every corner
   * - R4
     - At every corner the four-unit device of the beta multiplier with its
       body on vss makes the unit's gm near 0.75/RB, so gm1 lands near
       15 mS and M1's noise is left uncancelled.
     - moderate
     - The four-unit device sits in its own isolated p-well with its body on
       its source. RB is sized for a CG transconductance near 20 mS at
       ss_hot, where the noise figure binds (R7). The ac bench reads 19.7 to
       24.8 mS over the four corners, extracted.
     - oppoint bench (gm1_ms) at the four corners by ``make oppoint``;
       ac bench (cg_gm_ms) at every corner in the sign-off
   * - R5
     - At ff, 0 C, 1.62 V with high resistors and capacitors, a fixed RC
       timer can release the fast-charge switch before vg has settled, and
       with a large Rb the wake-up passes 2 us.
     - moderate
     - The timer capacitor is charged by a mirror of the bias current, so
       Tfc tracks vg's charging and is at least twice vg's settling time.
       Rb (Cc + Cgg2) is at most 0.15 us. Wake runs last 20 us and take the
       final value from the last 1 us.
     - wake bench (tfc_us, gate_gap_at_release_mv, vg_settle_us) at every
       corner; the crossing is run once outside CI
   * - R6
     - At tt and 2.4 GHz the CS cascode passes only 1 - gds2/(gm4 + gmb4)
       of M2's current, which costs 0.4 to 0.8 dB on outn if the two
       cascodes are not sized as a pair.
     - moderate
     - M3 and M4 are the same unit as M1 and M2, in the same 1:2 ratio, so
       both paths lose the same share. The share is 0.053 in both paths at
       tt, not under 0.02: a longer unit halves it but raises M2's channel
       noise (design notes), so we keep the loss common to both paths.
     - ``make oppoint`` (cascode_loss_cg, cascode_loss_cs); balance bench

The first cut was then read as netlists, benches and waveforms, rerun on a
clean clone and run at crossings of the ranges. R7 to R14 are the faults that
reading found, with the fix and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - At ss_hot the schematic carried 40 fF of wiring on rfin, while Cc's
       met3 bottom plate extracts to 120 to 160 fF with fringe and the route
       from the pad adds more. With 200 fF more the noise figure read
       4.39 dB, against 4.5 dB.
     - serious
     - rfin carries 240 fF until extraction. RB is sized for gm1 near 20 mS
       at ss_hot, which brought the schematic to 4.19 dB there (design
       notes, with each attempt). Cc's plate stays on rfin, where it costs
       the same noise as on g2 and leaves the Cc divider alone. Extracted,
       the noise figure at ss_hot reads 4.2455 dB.
     - noise and ac rows at every corner, on the extracted cells
   * - R8
     - At ff_hot the sleep run's supply current alternated by 12 to 22 uA per
       sample under trapezoidal integration, so the figure depended on the
       sample count (0.108 uA read, 0.078 uA settled).
     - serious
     - The sleep bench integrates with gear, and ``settled_mean`` refuses a
       record whose halves or neighbouring samples disagree.
     - sleep_current row; pytest cases for a slow tail and for ringing
   * - R9
     - The current comparison of the beta multiplier is a feedback loop
       that rang at 320 MHz without its 2 pF, and only wake transients
       showed it stable.
     - moderate
     - The loop bench breaks the gates of xmn1 and xmn4 in a copy of the
       simulated netlist, inserts Tian's probe and reads the phase margin.
     - bias_loop_stability row at every corner, extracted; pytest on a
       two-pole loop of known margin (51.9 degrees)
   * - R10
     - At tt both outputs resonate near 2.4 GHz, so a few fF on outn move
       the imbalance, and the padding was trimmed on wire estimates.
     - moderate
     - The balance bench prints the sensitivity (0.13 dB per 10 fF on the
       schematic). Smaller coils lowered it only to 0.115 dB and cost
       0.07 dB of noise figure, so the coils stay. outp and outn are drawn
       with their loads in the 1:2 ratio. On the extracted cells the
       padding grew from 11.5 by 11 um to 11.5 by 11.5 um, which moved the
       mean imbalance at tt from -0.163 dB to -0.007 dB.
     - gain_imbalance row on the extracted cells
   * - R11
     - On a fresh machine ``make test`` stopped at a missing pytest and the
       first post script at a missing scipy.
     - moderate
     - ``make test`` and ``make signoff`` build a virtual environment under
       ``build/`` from the pinned requirements, and the post scripts run in
       it. CI calls the same two commands.
     - ``.ci/run`` from an empty HOME on a clean clone
   * - R12
     - The isolated p-wells used ``diode_pw2nd_05v5`` (n+ in p-well,
       1.35 fF/um2) instead of the p-well to deep n-well junction
       (0.39 fF/um2), about 290 fF on rfin against 130 fF. A junction diode
       inside a drawn cell also fails LVS, since Magic extracts the well as
       a linear overlap and no device.
     - serious
     - The junctions are ``parasitic__diode_pw2dn`` in the undrawn top
       level, sized from the drawn wells, so the schematic and the extracted
       runs both see them. Magic's overlap of 0.12 fF/um2 stays in the
       extracted netlist on top of them, which counts the wells about 30 %
       high there.
     - LVS of both cells; ac and noise rows
   * - R13
     - Once the cells carry their layout, a patch to a cell's schematic
       alone changes nothing that the sign-off simulates, so
       ``m1_body_on_vss`` would catch nothing. A model fault aimed at
       model_gain is refitted away, because the model is fitted from the
       same faulted netlist.
     - serious
     - The fault patches what is simulated: the layout script and the
       schematic together, rebuilt with ``make layout``. The model fault
       (``rfin_wire_load``, in the undrawn top level) is aimed at a row of
       our own on the model's S11, whose bound is the input match limit.
     - faults check of ``signoff/dholna.toml``
   * - R14
     - On extracted cells the function bench, with 10 ps steps over 2.35 us,
       would run four times over its budget.
     - moderate
     - Breakpoints every 20 ps only from 10 ns before the measured window,
       steps up to 1 ns elsewhere. Checked once at tt on the extracted cells
       against the ac bench (18.732 dB against 18.745 dB, 52 s).
     - function rows within the run budget

The drawn and modelled design was reviewed again: rerun on a clean clone and
at crossings of the ranges, read as netlists, layout order, benches and
waveforms, with slips planted one at a time in copies of the measurement code
and a new user's set-up tried from an empty HOME. R15 to R20 are its
findings. The plan for the low-gain mode was then reviewed on its own, with
the mode worked on the extracted cells, which gave R21 to R24. R15 and R18 to
R20 concern the model, the measurement tests and the records.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The model reads IIP3 8.49 dBm at tt and 4.26 dBm at ss_hot, while two
       tones of -25 dBm on the extracted cells read about 1 to 1.6 dB less
       (both sidebands averaged), because the model compresses only on its
       input side and M3 and M4 also go into triode at high level.
     - moderate
     - Each path gained its output swing (a fall of its current as the output
       nears a floor, fitted from tones of -12 and -6 dBm), a square term and
       a square-law charge from the second harmonic, and cubic terms of its
       own in each mode, fitted through the model. The square terms were the
       missing part: M1's even-order products on rfin, mixed back by M2,
       made the transistors' IM3 sidebands unequal (design notes).
     - ``make linearity``, recorded in the datasheet: IIP3 and P1dB of the
       model against the cells at the four corners in both modes
   * - R16
     - At tt and ss_hot no transient rested at the operating point. From it,
       the extracted cells moved by about +0.8 % of supply current within
       20 ns, the schematic the other way, and other steps and integrators
       rested elsewhere again.
     - moderate
     - The cause was the kit's card for the p-well to deep n-well junction.
       It divides its series resistance by the area, so at our well areas
       each diode held about 1e-11 ohm, a 1e11 S branch that drowned the
       currents at its node. The operating point then moved by up to 1.5 %
       with elements that carry no current and with the linear solver. The
       junctions now use a card of our own with the kit's capacitance and
       leakage and no series resistance (design notes).
     - rest row at tt and ss_hot, extracted: 200 ns of transient from the
       operating point within 0.2 % of each drain current
   * - R17
     - At ss_cold a 3 ns low pulse on en pulled vg to 0.06 V but left the
       timer node at 1.2 V, so fc never fired and M2's gate recovered through
       Rb alone (0.63 us to 2 %).
     - minor
     - The timer's reset is two 4 um fingers instead of one 1 um device, so
       it clears the timer faster than vg falls and any glitch that moves vg
       restarts the fast charge. Recovery from a 3 ns pulse is at most
       0.51 us (ss_cold), extracted.
     - glitch_recovery row at every corner, wake bench
   * - R18
     - The measurement tests missed nine planted slips (the IIP3 taking the
       better sideband, the wrong intermodulation pairing, the phase margin
       at the last unity crossing, a raw file with no points, doubled fit
       limits, and worst-picks in the post scripts). ``cubic_iip3_amplitude``
       is called by nothing.
     - moderate
     - A test for each slip, with values that differ in both orders. The
       worst-picks of the post scripts are ``measure.greatest``, ``least``
       and ``greatest_drift``, and ``cubic_iip3_amplitude`` is gone. Each new
       test was seen to fail with its slip applied to the working copy.
     - pytest (``tests/test_worst.py``, ``test_post.py`` and cases in
       ``test_rf.py``, ``test_loop.py``, ``test_rawfile.py``,
       ``test_model.py``)
   * - R19
     - A new user with an empty HOME met targets that fail on their own
       (``make curves`` after ``make signoff``, ``make sim-oppoint`` on the
       extracted netlists), README claims that differ from what the
       commands do, and long targets that say nothing of their duration.
     - moderate
     - ``make curves`` names the target that writes each missing run,
       ``make sim-oppoint`` is gone (``make oppoint`` runs the schematic),
       ``make figures`` uses ``PYTHON_EXE``, the README's figures and claims
       follow the commands, and every long target prints what it runs and
       how long it takes.
     - the README's commands tried from an empty HOME in a fresh clone:
       ``make test`` and ``make signoff`` (CI), ``make curves`` and
       ``make tables`` before a sign-off (each names what to run first),
       ``make figures``, ``make oppoint``, ``make sim-model_match``,
       ``make touchstone``, ``make bias-sensitivity``, ``make balance-200``,
       ``make crossings`` and ``make two-tone`` on commit 876af7b,
       and ``make ageing`` on commit d81067f. ``make linearity`` was run in
       the working tree, not a fresh clone
   * - R20
     - ``model/linearity.py``, a record run, imports ``benches/``.
     - minor
     - The linearity record is ``benches/linearity.py``, beside the other
       record runs (two-tone, bias sensitivity, ageing, Touchstone, IIP2);
       ``model/`` holds the model and its fit.
     - reading the tree
   * - R21
     - In low gain the noise figure at 2.4 GHz reads 12.5 to 13.6 dB over
       the corners, against a first estimate of 9 to 10.5 dB, because with
       one unit in five steered to the load the steering cascodes' noise
       reaches the output undegenerated.
     - serious
     - The estimate counts the cascodes' noise, and the row is at most
       15 dB at every corner.
     - lowgain_noise_figure row at every corner, extracted
   * - R22
     - With the dump units on d1 and d2, the high-gain noise figure at ss_hot
       rose by 0.09 dB before any routing was drawn.
     - moderate
     - Each dump unit is drawn with its steering unit as one twelve-finger
       device, so the two share a source strip. Extracted, the dump units
       still cost 0.13 dB at ss_hot, more than the 0.1 dB planned, so RB was
       shortened from 9.4 to 8.8 um for more gm1 (design notes), and the
       high-gain noise figure at ss_hot reads 4.30 dB against 4.35 dB.
     - noise_figure_with_dump_units row at ss_hot, extracted
   * - R23
     - With en low in low gain, the switched node that was high floats once
       vcas is pulled down, because its driver is supplied from vcas.
     - minor
     - Each switched node has a pull-down on en_b.
     - lowgain_sleep_current row at ff_hot
   * - R24
     - At ss_hot the schematic ran more drain current than the extracted
       cells and read a different nominal imbalance, so a mode designed on
       the schematic would not carry to the layout.
     - moderate
     - ngspice bins a multi-finger instance by its total width, and the
       kit scales its corner threshold shift by the instance width. The
       schematic's 24 um six-finger instances therefore took the widest bin
       and ran 11 to 28 % more current than the drawn 4 um fingers. Every
       finger is now an instance of its own, as the layout extracts it, and
       the schematic's drain currents equal the extracted cells' to four
       digits at the four corners (design notes).
     - operating-point comparison of schematic and extracted cells at the
       four corners (design notes); every row runs on the extracted cells

The mode as built was then rerun over local mismatch at the slow corner and
at the crossings of the ranges, which gave R25 to R28. The plan for matching
the bias and sharing the headroom was reviewed on its own, with the kit's
mismatch slopes and threshold bins worked by hand, which gave R29 to R33.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Thirty mismatch samples of the extracted cells at ss_hot read a noise
       figure of 3.70 to 4.54 dB at 2.4 GHz, two samples over the 4.5 dB
       limit, and one sample with a gain step of 9.8 dB because M4 enters
       triode. Local mismatch spread I1 by about 16 % at one sigma and gm1
       by 6.1 %, more than the corners do.
     - serious
     - The spread was attributed by device group (R29) and the bias sized
       from that budget: mn1 at four times its area and mn4 at sixteen
       (K = 16), every unit in an isolated well of its own, the PMOS mirrors
       degenerated, the nm mirror longer (design notes).
     - noise_figure_mismatch and gain_step_mismatch rows (every one of 30
       samples at ss_hot), gm1_spread row (30 samples at tt)
   * - R26
     - d1 and d2 sat at 0.50 to 0.56 V, so M1 and M2 kept 340 to 400 mV
       above VDSAT while M4 had 161 mV at ss_hot and 0.2 mV at ss, 1.62 V,
       70 C with low resistors. Two tones on the extracted cells at ss_hot
       read about 3 dB less IIP3 than before RB was shortened.
     - serious
     - vcas is set lower by a wider cascode replica in the vcas generator,
       so d1 and d2 sit near 0.36 V at ss_hot, and the foot is a resistor in
       parallel with diodes, which holds it within 30 mV over the resistor
       corners.
     - cascode_headroom and input_headroom rows at every locked corner;
       ``make crossings`` (headroom at every crossing, recorded);
       ``make two-tone``, before and after (design notes)
   * - R27
     - Each lg edge dipped vcas by 230 to 470 mV as the switched node's MIM
       shared its charge with vcas, and the mode change took up to 0.45 us
       at one crossing. With d1 and d2 lowered the dip would take them near
       zero.
     - moderate
     - The switched nodes carry no MIM, and vcas carries the area of four
       30 x 30 um units, so the dip is set by the cascode gates alone.
     - the mode bench prints the dip at both edges (vcas_dip row, printed);
       mode_change row; ``make crossings``
   * - R28
     - At tt, one of 200 mismatch samples read 1.95 dB of imbalance, with M4
       in triode at the high tail of R25's current spread.
     - moderate
     - Covered by R25 and R26.
     - ``make balance-200``, recorded
   * - R29
     - The PMOS diode-to-copy mirrors that carry p1 and p4 to ng move the
       unit current by about 2.4 times their ratio error and hold about
       42 % of the variance, so growing only the pair and the replica would
       leave gm1 near 4.1 % at one sigma against the 3.5 % target.
     - serious
     - ``make bias-sensitivity`` reads the shift of I1 for 1 mV in series
       with each group's gate and weighs it by the kit's sigma for that
       group. Every PMOS unit that hangs from p1 or p4 has its source on a
       res_high_po of about 150 mV, the nm mirror is 32/2, and the loop's
       phase margin was rerun with the ng capacitor unchanged. At K = 4 the
       pair and the replica still held about 45 % of the variance each and
       gm1 read 3.9 to 4.3 % over 30 samples, so K went to 16, which puts
       1.5 times the voltage across RB at the same current.
     - gm1_spread row; bias_loop_stability row; the budget in the design
       notes
   * - R30
     - With vcas near 1.2 V, the 4/0.15 PMOS drivers on vcas have 0.05 to
       0.2 V of overdrive, so the switched node charges in 80 to 500 ns
       while the other is already down, and d1 and d2 fall by about 0.2 V.
     - serious
     - Each switched node is driven by a transmission gate from vcas, its
       NMOS half with the gate at vdd and its PMOS half in an n-well on
       vcas, with a slow 0.42/1 pull-down, so the falling node stays up
       until the rising one has charged.
     - mode_change, wakeup and lowgain_wakeup rows at every locked corner;
       ``make crossings``
   * - R31
     - With the foot at 0.35 V, d2 would land near 0.31 V at ss_hot and M2
       would keep only 165 to 185 mV. d2 must stay within about 0.34 to
       0.39 V for M2 at ss_hot and M4 at the low-resistor crossing, and a
       foot of a resistor alone rises about 40 mV between the two.
     - moderate
     - d1 and d2 aimed at about 0.36 V, the foot held within 30 mV between
       ss_hot and the low-resistor crossing (design notes).
     - cascode_headroom (200 mV) and input_headroom (150 mV) rows;
       ``make crossings`` (100 mV)
   * - R32
     - The pair and the replica at four times their current would add
       1.8 mW, taking the power at tt past the plan's 16 mW budget.
     - moderate
     - The replica stays at its current. mn1 runs at four times its area
       and current, mn4 at sixteen times its area, and the mirror copies take
       degeneration, not current. Power at tt reads 15.86 mW.
     - the power row at tt, printed against the budget in the README
   * - R33
     - mn1's body is on vss and mn4's on src4, so their fingers cannot share
       one well. Both on src4 would forward-bias mn1 by about 97 mV and cut
       the current by about 40 %, both on vss would repeat R4.
     - moderate
     - Each unit of the pair is drawn in an isolated p-well of its own under
       one deep n-well, mn1's on vss and mn4's on src4, in common-centroid
       order with dummies. The wells' junctions are carried in the top
       level, sized from the drawn wells.
     - LVS of lna_bias; bias_loop_stability row; the fault
       pair_in_one_well

The matched bias, the model of both modes and the records were rerun on a
clean clone and at the crossings, which gave R34. The plan for the low-power
mode and for the IP drawn as one macro was reviewed on its own, against the
circuits and benches as built, which gave R35 to R40. R35 to R38 concern the
macro, which is not drawn yet, so their fixes are planned and their rows
still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Two slips in the measurement code pass every test: the bias loop's
       crossing interpolated in linear rather than log frequency, and the
       model fit taking outp's mixer capacitance from outn's, since both are
       250 fF in every test. Ageing at ss_hot fails the noise figure at
       10.8 % of hot-carrier current loss in M4, because the noise figure
       has 0.17 dB of margin there.
     - moderate
     - A loop gain with a decade between its points around the crossing,
       and unequal mixer capacitances in both orders, both in the reader of
       the bench environment and in the loads of the fit. Writing the second
       test showed that pytest.approx keeps an absolute tolerance of 1e-12,
       so the fit tests of capacitances, time constants and charges passed
       any value within a picofarad or picosecond. Those tests now compare
       with no absolute tolerance. The ageing margin stands in the ageing
       record against the 40 % of "CMOS 65 nm wideband LNA reliability
       estimation".
     - pytest (test_loop, test_model, test_model_modes); ``make ageing``
   * - R35
     - The macro's extraction is one flat subcircuit, so the loop bench
       cannot break ng inside lna_bias, the headroom bench's
       v(xdut.xcore.d1) does not exist, and decks that include the
       schematic beside the netlist define dholna twice.
     - serious
     - Every command bench is carried to the flat names and run once on
       the macro before the change lands.
     - planned with the macro: the loop, headroom and model rows on the
       macro at every corner
   * - R36
     - The rfin wire-load fault edits an estimated load that the macro
       removes, and the layout faults rebuild one cell while the macro's
       GDS would depend on its own script only, so the macro would keep the
       clean cell.
     - serious
     - The macro's GDS depends on both cells' GDS, and each fault is
       carried so that it still reaches its row through the macro.
     - planned with the macro: the sign-off's faults check on the macro
   * - R37
     - lna_bias was drawn as a 565 by 51 um strip beside a 184 by 169 um
       core, so a macro of the two as drawn would be about 126,000 um2.
     - serious
     - lna_bias is refolded into four rows of 190 um, 189.6 by 132.0 um
       (25,018 um2), so that it stacks on the core.
     - the area_bias row (printed); the macro's area, planned with it
   * - R38
     - Equal wiring on outp and outn breaks RL2 Cout_n = RL1 Cout_p. Equal
       added capacitance moves the imbalance by about -0.013 dB per fF at
       2.4 GHz, and 34 fF on each output would take the low-gain imbalance
       over 30 samples to about -1.07 dB.
     - serious
     - Output pins close to the core, with outn and lp2 carrying twice the
       added capacitance of outp and lp1, or Cpad_n trimmed again on the
       macro, and the 1:2 rule for the wiring beyond the pins in the
       datasheet.
     - planned with the macro: the imbalance rows of every mode on the
       macro
   * - R39
     - At ss_cold with lp high M1's current after the supply ramp falls to
       about 1.15 mA with RB 1.6 times longer, near the locked start-up
       row's 1 mA, and there was no start-up row for the mode.
     - minor
     - The locked start-up row keeps lp low, and the mode has its own row
       at 0.8 mA.
     - lowpower_startup row at every corner
   * - R40
     - The low-power estimates compared the schematic at low power with the
       extracted cells at high power, so the gain looked unchanged where it
       falls by about 1.3 dB.
     - minor
     - The ratio of RB was chosen on the extracted lna_core with lna_bias
       on the schematic, at 1.6 and 2.0 times (design notes), and the mode
       was then signed off on both cells extracted.
     - the lowpower rows on the extracted cells at every corner
   * - R41
     - Cpad_n was trimmed against extracted output wiring that the
       schematic lacked, so the schematic read 1.06 dB at 3 sigma at tt.
     - minor
     - The top level adds the extraction's 62 and 104 fF for the schematic.
     - schematic_imbalance row
