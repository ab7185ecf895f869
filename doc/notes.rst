Design notes
============

Each entry is a design failure met while building dholna, with its cause and
the fix. Figures come from ngspice runs at the corner named, on the schematic
unless the entry says that the cells were extracted from their layout.

Static imbalance from M1's output conductance
---------------------------------------------

The first gain stage (0.15 um units, RL1 200 ohm, 10 pF Cc, ideal vg and vcas
sources) put outp 0.56 dB above outn at 0.4 GHz and 0.96 dB above at 2.4 GHz
(tt). A source-driven M1 passes (gm1 + gds1) vx, and the kit's 0.15 um nfet
has gm/gds near 16 at our bias, so the CG path gains about 0.5 dB on the CS
path. The Cc divider took another 0.32 dB off outn.

We tried 0.18 um units, which doubled gm/gds, but the channel noise of the
kit's model rises with length (gamma 1.63 at 0.15 um, 1.78 at 0.18 um, read
from .noise on one unit at 0.8 V), so the noise figure got worse. We kept
0.15 um, raised Cc to 16 pF and sized the padding capacitor on outn for
balance at 2.4 GHz. With ideal bias sources the outputs then sat about
0.4 dB apart at 0.4 GHz (outp high). With lna_bias in place the balance bench
without mismatch (signoff sim, tt, schematic) reads -0.004 dB at 2.4 GHz and
-0.06 dB at 0.4 GHz.

Cc loss larger than planned
---------------------------

With 10 pF of Cc and 0.15 um units, V(M2 gate)/V(rfin) was -0.32 dB at
every frequency. M2's gate carries more than the 250 to 290 fF we had planned
on, because the Miller part of Cgd (about 0.7 fF/um with fringe) doubles
across the cascode. An AC probe of the current from Cc into the gate (scratch
copy of the ac bench, schematic) reads 365 fF at 2.4 GHz at tt, 357 fF at
ss_hot and 372 fF at ff_hot. Sixteen 1 pF units make Cc 43 times that at tt
but only 37 times at ff_hot, where the MIM capacitors are low. The sign-off's
ac bench reads the loss as -0.20 dB at tt and -0.23 dB at ff_hot, inside the
-0.25 dB that the design review asks for.

Noise figure at the hot slow corner
-----------------------------------

With RL1 at 200 ohm, 8 nH peaking and 0.18 um units, the noise figure at
2.4 GHz was 4.31 dB at tt and 5.06 dB at ss, 70 C (fixed vg). The .noise
breakdown at tt put 40 % of the output noise in M2, 38 % in the source and
10 % in the loads, so M2's channel noise dominates and nothing cancels it.
We went back to 0.15 um units, raised RL1 to 300 ohm and RL2 to 150 ohm, and
doubled the peaking coils to 16 nH and 8 nH to hold the bandwidth. The same
bench then read 3.71 dB at tt and 4.53 dB at ss, 70 C, still with a fixed vg.
With lna_bias in place the sign-off's noise bench reads 3.63 dB at tt and
4.38 dB at ss_hot, which leaves 0.12 dB of margin at ss_hot.

Noise-figure check of the attenuator at 70 C
--------------------------------------------

The plan expected 6.56 dB from a matched 6.02 dB attenuator at 70 C. The
noise factor of a matched attenuator at temperature T is 1 + (L - 1) T/290,
which is 4.550 (6.58 dB) at 343.15 K, and ngspice reads 6.5799 dB. The test
holds the measurement to 6.58 dB within 0.02 dB.

Imbalance after the real bias went in
-------------------------------------

With lna_bias in place of ideal sources, and the junction perimeters of the
gain stage corrected to include the gate edge (the kit's models count it),
the mean imbalance at 2.4 GHz moved to -0.6 dB and 3 sigma of mismatch reached
-1.03 dB at tt. Both outputs resonate with their peaking coils close to
2.4 GHz, so the balance there moves by about 0.6 dB for 40 fF on outn. The
padding capacitor went from 200 fF to 253 fF (11.5 by 11 um), which brought
the mean to 0.06 dB with 0.38 dB at 3 sigma.

Beta multiplier drifting with the supply
----------------------------------------

With one device of the pair diode-connected, the four-unit device's VDS
followed vdd and DIBL moved gm1 from 12 to 18 mS between 1.62 and 1.98 V at
tt. Both drains now sit on matched PMOS diodes and copies of the two branch
currents are compared on the node ng, so the pair sees the same VDS.

Oscillating bias loop
---------------------

The current comparison on ng rang near 320 MHz, with ng swinging from 0.1 to
1.1 V. A 2 pF MIM on ng makes it the dominant pole. Wake transients stayed
clean with as little as 0.5 pF.

PMOS mirror length
------------------

At l = 1 um the PMOS threshold left the four-unit device under 0.2 V of VDS at
1.62 V. At l = 0.15 um the mirrors' output conductance lifted the replica
current with the supply (gm1 from 20 to 32 mS between 1.62 and 1.98 V). The
mirrors use 64/0.35 in eight fingers.

Replica at the wrong drain voltage
----------------------------------

A plain diode replica of M1 ran at 0.8 V of VDS against 0.5 V on M1, so M1
drew only 2.2 to 2.7 times the replica's current and gm1 spread from 15 to
26 mS over the corners. The replica is now cascoded by a copy of M3 on vcas,
and the ratio holds at 2.92 to 2.96.

Second operating point of the vcas stack
----------------------------------------

A vcas stack built on a copy of M1 gated by vg, together with the cascoded
replica, found a second operating point (vg 1.04 V, vcas 0.80 V, d1 0.03 V,
gm1 5 mS). The foot of the vcas replica is now a resistor carrying the unit
current, with a wide NMOS diode across it. The resistor alone let d1 range
from 0.36 to 0.54 V over the corners, and the diode narrows that to 0.46 to
0.53 V.

Slow fast-charge timer
----------------------

The first timer charged its capacitor from a 0.42/2 PMOS copy of about
0.13 uA, which gave Tfc near 10 us. A 1/0.35 copy (1/64 of the unit current)
gives Tfc of 0.49 to 0.82 us over the corners, three to five times the time vg
takes to settle.

gm1 at the slow crossing
------------------------

Scratch runs at ff, 0 C, 1.62 V with high resistors and capacitors read gm1 at
16.2 mS, under the 17 mS that the resistor corners alone would give. The low
supply and the high resistors add up there. The wake-up at that crossing was
0.30 us and start-up worked. No sign-off row was run there yet.

Noise figure with the input node loaded as drawn
------------------------------------------------

The first cut carried 40 fF of wiring on rfin and modelled the isolated
p-wells with the n+ diffusion diode ``diode_pw2nd_05v5``. Both were wrong. The
wells now use the p-well to deep n-well junction ``parasitic__diode_pw2dn`` in
the top level, and rfin carries 240 fF until extraction (Cc's met3 plate with
fringe, the route from the pad and the wells' overlap to the deep n-well). With
that load the noise bench read 4.43 dB at ss_hot (``signoff sim
signoff/dholna.toml noise --corner ss_hot``, schematic), against the 4.25 dB we
want before extraction.

gm1 sat near 17 mS at ss_hot because the high resistor corner lengthens RB, so
a good part of M1's noise stayed uncancelled and M2's own noise was referred
to a smaller gm2. We shortened RB so that gm1 sits near 20 mS at ss_hot
instead of at tt. The same bench read 4.31, 4.26, 4.19 and 4.13 dB with RB at
2.85/11.4, 2.85/10.8, 2.85/10.0 and 2.85/9.4 um. The first two missed 4.25 dB.
At 9.4 um the power at tt rose from 9.3 to 13.4 mW, and S11 at ff_hot stayed
at -10.3 dB, because at 2.5 GHz it is set by the capacitance on rfin. The
last two settings opened the two faults below, and with both mended the
sign-off on the schematic reads 4.19 dB at ss_hot.

RB is drawn 2.85 um wide because the kit's generators only draw the fixed
widths of res_high_po, so the 2 um resistor of the first cut could not be
drawn.

Bias current spread over mismatch
---------------------------------

With RB shortened, the gain imbalance over 30 mismatch samples at tt widened
from 0.13 dB to 0.45 dB (one sigma), and one sample read 1.23 dB. The
operating point of eight samples (``signoff sim signoff/dholna.toml oppoint
--samples 8 --schematic``) put gm1 anywhere from 17.7 to 30.6 mS and vcas from
1.11 to 1.52 V. The samples with the most current drove M4 to the edge of
triode (gds four times its nominal), and that path lost gain.

The spread came from the nm mirror of the current comparison, two 4/0.15
devices. Its offset shifts the point at which the loop balances one for one,
so about 11 % of current error per sigma. At 16/1 in four fingers the same
eight samples span 21.5 to 26.8 mS (sigma 1.8 mS against 4.5 mS). The loop's
phase margin stayed between 75 and 79 degrees.

Cascode headroom at the higher current
--------------------------------------

vcas follows the unit current through the foot resistor of its generator, so
it rose with the current while outn fell. We shortened that resistor from
0.35/12 to 0.35/7. d1 now sits near 0.42 V at ss_cold, which leaves M3 and M4
clear of triode. With RB at 2.85/10.0 and the old mirror, the imbalance over
eight samples went from 0.18 dB to 0.08 dB (one sigma), and the noise figure
at ss_hot rose from 4.19 to 4.23 dB, because M1's output conductance grows at
the lower VDS. A foot of 0.35/5.5 read 4.25 dB and went too far.

Balance against the load on outn
--------------------------------

The balance bench now repeats its sweep with 10 fF more on outn and prints the
change. It reads 0.13 dB per 10 fF at tt. Both outputs sit near their peaking
resonance at 2.4 GHz, which is where the sensitivity comes from. Peaking coils
of 12 and 6 nH moved the resonance up and lowered it only to 0.115 dB per
10 fF, while the noise figure at ss_hot rose by 0.07 dB, so we kept 16 and
8 nH. The padding capacitor is sized on the extracted netlist instead.

Sleep current read from a ringing record
----------------------------------------

With trapezoidal integration the supply current of the sleep run alternates by
12 to 22 uA from sample to sample, so the mean of the last 2 us depended on how
many samples it held. The sleep bench now integrates with gear, and its
measurement refuses a record whose two halves disagree, or whose neighbouring
samples differ, by more than 50 nA or 5 %.

Run time of the function bench
------------------------------

The function bench took 10 ps steps over the whole 2.35 us. A pulse source on
a node of its own now puts breakpoints every 10 ps from 50 ns before the
measured window, and the maximum step is 1 ns elsewhere. On the schematic at
tt the run took 23 s instead of 62 s, and the tone gain read 19.487 dB
against 19.509 dB from the ac bench at 2.4 GHz.

On the extracted cells the same bench took 124 s of ngspice time at tt, over
the 120 s that the plan allows: the breakpoints made ngspice take about four
and a half steps per 10 ps. The marker now starts 10 ns before the window and
puts its breakpoints every 20 ps. Three settings were run once each at tt,
extracted, against 18.745 dB from the ac bench at 2.4 GHz: from 2.15 us every
20 ps read 18.727 dB in 67 s, from 2.19 us every 10 ps 18.742 dB in 104 s,
from 2.19 us every 20 ps 18.732 dB in 52 s (three runs side by side, times of
the whole ``signoff sim`` call). The last is kept.

Balance on the extracted cells
------------------------------

The padding capacitor on outn was 11.5 by 11 um, trimmed on the schematic
with wire estimates. Extracted, the balance bench without mismatch (``signoff
sim signoff/dholna.toml balance --corner tt --samples 0``) read -0.163 dB at
2.4 GHz, outn high, because the drawn outp carries 53 fF and outn 93 fF
against the estimates. The bench reads 0.126 dB per 10 fF on outn there, and
11.5 by 11.5 um brings the mean to -0.007 dB.

Noise figure with the input node extracted
------------------------------------------

Extraction puts 204 fF on rfin inside lna_core, apart from its coupling to
M2's gate across Cc: 146 fF to vss (Cc's bottom plate with its fringe, and
the route), 22 fF each to vdd and d1, 12 fF to vg. The top level adds
50 fF of route and the junctions of M1's wells. The noise figure at ss_hot
moved from 4.185 dB (``signoff run signoff/dholna.toml`` on the schematic with
the 240 fF estimate, commit 9b744a7) to 4.2455 dB extracted (``make signoff``,
commit 53f6f7d), inside the 0.25 dB kept for extraction.

Cuts lost on the grid
---------------------

Magic snaps via cuts to a grid of its own, and a cut that comes out below its
minimum size is left out of the GDS with no DRC error, which leaves the net
open for LVS to find. lna_bias puts each via's centre on the 5 nm grid before
drawing it, and lna_core draws its via3 0.8 um square, so that a whole cut
always lands inside it.

Gain that moved with the level of the fitting tone
--------------------------------------------------

The cubic term of the model comes from a 2.4 GHz tone at three levels on the
extracted cells at each corner. The first version started the tone at its peak
(phase 90). The operating point then held half the peak at rfin as DC, and the
move to a zero mean passed Cc and held M2's gate off its bias for the 0.15 us
of Rb Cc, far longer than the 10 ns run. The CG path read an expansive cubic
(c3 +8.5 per V^2 at tt), and both paths changed gain in proportion to the
amplitude instead of its square. Starting the tone at zero fixed it. Both
paths now compress as a cubic should (c3 -8.6 and -2.6 per V^2 at tt, each
level within 0.0013 dB of the fitted line, with the integration of that time). The two-tone runs on the model
start at zero too, for the same reason at the choke.

Model bench over its budget at ss_hot
-------------------------------------

The transistor tone runs of the model bench took 21 s of CPU at tt but 135 s
at ss_hot, which put the bench over its 120 s a corner. The step count was
alike (6,958 points against 5,008 for one level), but trapezoidal integration
needed 11 Newton iterations a point at ss_hot against 2 at tt. Gear fixed
ss_hot and broke ss_cold (218 s), and tighter reltol changed nothing. Trapezoidal
with a little damping (xmu 0.4 against the default 0.5) ran the three levels
in 19 to 32 s at all four corners. We have not found the node that makes
Newton work so hard, and xmu 0.45 was slow again at tt and ss_cold, so this
setting is a workaround that a change of netlist may undo.

The three integrations also show how well the cubic terms are known. c3 of the
CG path moved by up to 6 % between them (-8.6 to -9.1 per V^2 at tt), because
the compression at -30 dBm is 0.01 dB, about the size of the integration
error in the gain. c3 of the CS path is worse where that path barely
compresses: -1.3 to -2.2 per V^2 at ss_cold.

Operating point against the settled transient, extracted
--------------------------------------------------------

On the extracted cells at tt, the DC operating point gives M1 2.191 mA, while
a transient that starts from that operating point with en held high settles at
2.246 mA (trapezoidal, 5 ns steps) or 2.219 mA (gear). With 50 ps steps it
went the other way, to 2.174 mA after 100 ns. vcas moves most, by 11 mV. The schematic holds its
operating point in the same run. The wake bench's final value (2.246 mA) is
the trapezoidal figure, and the ac and noise benches run at the operating
point, so the two disagree by 2.5 % of the drain current. This is not
resolved: we have not found which element of the extracted netlist makes the
transient's resting point depend on the integrator. The model takes its
drain currents and small-signal figures from the operating point, as the ac
bench does, and its bias time constant from the transient, as the wake bench
does.

Model IIP3 against a transistor two-tone run
--------------------------------------------

The model carries one memoryless cubic per path, fitted from single-tone
compression. At tt it read IIP3 8.65 dBm with plain trapezoidal tone runs and
8.49 dBm with the damped runs used now, while two tones of -25 dBm on the
extracted cells give 6.13 dBm (2.39 and 2.41 GHz) and 5.91 dBm (2.38 and 2.42
GHz), so the model is about 2.4 dB optimistic. Fitting each path's cubic from
the transistors' IM3 instead did not close the gap (7.36 dBm on the model):
the cubic terms read from the CS path's two IM3 sidebands differ by 3 dB in
size and by 100 degrees in phase, which points to memory in the bias and
coupling networks at the tone spacing that a memoryless cubic cannot follow.
We kept the single-tone fit and give the transistor figure in the datasheet.
The same model keeps compressing softly at high level (P1dB -0.60 dBm, ``make
linearity`` on commit a044603), while the transistors are already 4.7 dB down
at that input, so the model's P1dB is not a figure to design with.


Schematic against the drawn fingers
-----------------------------------

With the cells drawn, the schematic ran far more drain current than the
extracted cells. Scratch operating points of both netlists in the bench
environment put M1's current on the schematic 20.8 % above the extracted
cells at tt, 24.5 % at ss_cold, 28.2 % at ss_hot and 11.3 % at ff_hot.

The schematic wrote each unit as one instance of w=24 nf=6, while Magic
extracts six devices of w=4. ngspice picks a model bin from the instance's
total width, so the schematic's units took the kit's widest bin (w above
7 um) where the drawn fingers take the 3 to 5 um bin. One 24 um device with
nf=6 against six 4 um devices, at 0.75 V on the gate and 0.5 V on the drain
at 70 C, read 0.278 mA against 0.214 mA at tt and 0.183 against 0.134 mA at
ss. ``.option wnflag=1`` bins by w/nf and made the two equal at tt, but not
at ss (0.139 mA), because the kit also scales its corner threshold shift by
the instance width. Every finger is now an instance of its own in both cells
(``unit6`` in lna_core, ``pmos_mirror`` and single fingers in lna_bias), with
the junction areas that the layout extracts. The schematic then sat 0.6 to
0.9 % below the extracted cells, which the next entry explains, and after
that fix both read the same drain currents to four digits at the four
corners. The schematic_match row now holds the two within 1 %.

Operating point that no transient kept
--------------------------------------

A transient started from the operating point (0.1 ns steps, 200 ns) moved
M1's current on the extracted cells by -1.54 % at tt and +0.85 % at ss_hot,
and on the schematic by +0.57 % at ss_hot. With gear it moved +1.10 %, with
20 ps steps -2.39 %. The operating point itself moved by up to 1.3 % when a
dummy transistor with all four terminals on src4 was added, which carries no
current, and by 0.13 % between the sparse and KLU solvers. Removing the
p-well junctions of the top level made every one of these runs agree, and
put a 0 V source in series with the junction on src4 took most of the drift
away.

The junctions used the kit's ``parasitic__diode_pw2dn``. Its card gives a
series resistance that ngspice divides by the instance area, and with the
area in um2 (the unit in which its capacitance comes out right) that is
about 1e-11 ohm per diode. The diode's inner node is then tied to its anode
by 1e11 S, next to conductances of millisiemens, and the solution at that
node is lost in rounding. A forward-biased test diode at 1 mA showed no drop
across the resistance at all. The junctions now use ``pw2dn_junction`` in
``circuits/dholna.spice``, a card with the kit's capacitance, grading and
leakage figures and no series resistance, which does not matter for a
reverse-biased well. The same runs then moved by 0.000 % at tt and ss_hot
with trapezoidal steps of 0.1 ns and 20 ps and with gear. The rest row keeps
this at 0.2 % at tt and ss_hot on the extracted cells.

en glitch left to Rb
--------------------

A 3 ns low pulse on en pulled vg down through its 4 um pull-down but left the
timer node above the threshold of its inverter, because the 1 um reset
discharged 1.6 pF only part of the way. fc never fired, and M2's gate came
back through Rb alone. On the schematic the wake bench's new glitch case read
a recovery of 0.30 us at tt, 0.52 us at ss_cold, 0.53 us at ss_hot and
0.26 us at ff_hot, with the timer's minimum at 0.78 to 1.16 V. The reset is
now two 4 um fingers, which clear the timer faster than vg falls, so any
glitch that moves vg restarts the fast charge and the recovery is bounded by
a normal wake-up. The timer now reaches 0 V at every corner, and the
recovery read 0.07, 0.47, 0.29 and 0.08 us on the same runs. Filtering en was
not chosen, because a pulse a little longer than the filter's delay would
still come out as a short pulse that moves vg without clearing the timer.

ss_cold gains little, because near the end of the recovery the fast-charge
switch has only about 0.77 V of gate drive with its body effect, so M2's gate
makes its last approach through Rb either way, as in the wake-up itself.
Glitch widths from 0.5 to 20 ns all recovered within about 0.52 us (0.62 us
at 20 ns on the schematic at ss_cold, which is the wake-up). Below about 1 ns
the timer is not cleared, but vg barely moves. A side effect is that fc now
closes within about 1 ns of en falling, so the vg pull-down also discharges
Cc, and vg_off_ns of the sleep bench rose from 1.5 to 12.5 ns at ff_hot. No
row uses that figure, and the power-down current did not move.

Noise figure with the dump units
--------------------------------

The first drawn mode read 4.414 dB of noise figure at ss_hot in high gain on
the extracted cells, over the 4.35 dB that we keep for it. Against 4.2455 dB
before the mode, part of the rise is the corrected operating point (M1 runs
1.8 % less current at ss_hot without the stiff junction, entry above). Taking
parts out of the extracted netlist at ss_hot showed what the mode costs: the
72 dump fingers 0.09 dB, their wiring to vdd and the switched gate buses
0.04 dB, both together 0.13 dB, against 0.08 dB for the same units on the
schematic. Most of the layout's extra cost is the coupling of each dump drain
strip to the source strips beside it (about 1.3 fF a strip, 15.5 fF on d1 and
31 fF on d2). Thinner metal on the strips would cut it but add source
resistance that the capacitance-only extraction does not see, so we kept it.
The wiring on d1 went from 91 to 121 fF and on d2 from 153 to 203 fF.

The noise figure follows gm1, so RB was shortened. With RB as the
extracted netlist at ss_hot, lengths of 9.0, 8.6 and 8.2 um read 4.36, 4.30
and 4.21 dB. At 8.2 um the gain imbalance over 30 mismatch samples at tt
failed, 1.53 dB at 3 sigma: two samples with the most bias current read 1.16
and 2.05 dB, because M4 reaches the edge of triode, as in the entry on bias
current spread above. 8.6 um still put one sample at 1.40 dB (1.04 dB at
3 sigma). RB is now 2.85/8.8 um, which reads 4.30 dB at ss_hot and 0.82 dB at
3 sigma, with its worst sample at 1.00 dB. Power at tt rose from 13.2 to
14.2 mW, and S11 at ff_hot from -10.29 to -10.10 dB.

Imbalance in low gain
---------------------

With the padding trimmed for high gain, the extracted cells read -0.62 dB of
nominal imbalance at 2.4 GHz in low gain against -0.12 dB in high gain, and
the low-gain row failed at -1.33 dB (3 sigma of 30 samples). Mismatch spreads
the low gain about three times as much as the high gain, because only one
unit in five carries each path's signal. The shift between the modes is
there on the schematic too (-0.30 dB at 0.4 GHz, -0.42 dB at 2.4 GHz), so it
is not a layout effect. The DC split of both drain currents is equal to four
digits (0.19155 and 0.19149 of the high-gain currents at tt), and we did not
find which small-signal term makes the two paths step by different amounts.

The padding on outn sets both modes together (0.12 dB per 10 fF), so we
centred the pair rather than high gain alone. At 13.2 by 11.5 um (was 11.5 by
11.5 um) the nominal imbalance reads +0.39 dB in high gain and -0.12 dB in
low gain, and over 30 samples +0.03 to +0.87 dB and -0.78 to +0.53 dB at
3 sigma (``make signoff`` on commit f445429). The first trim went the wrong way, because the sensitivity is
positive (more capacitance on outn lowers the gain to outn near its resonance). The
padding is wider rather than taller, because a 12.3 um square came within
1.2 um of the vss bar and failed capm.2b_a and capm.11.

Drawing the mode
----------------

Row B grew from 17 to 29 units (136.6 um against 102 um for row A), and the
cell from 17,012 to 21,768 um2. The first drawings failed DRC in these ways:

* The vcas gate vias of the centre units came too close to the guard ring of
  the load array (m1 spacing). The loads moved up by 0.6 um.
* On a single-finger device the generator draws a gate contact at both ends,
  and the unused one left an m1 island under the minimum area. The drivers
  are drawn with the lower contact off, and because the generator then moves
  the channel down in its ring, the script places their vias from the ring
  box.
* Two via1 cuts 0.44 um apart on one finger broke m2 spacing, so via1
  stretches its metals along y only.
* The outn padding MIM came within 1.34 um of the vss bar and of the via on
  the outn track (capm.11 and capm.2b_a). The bar moved up, the padding hangs
  1.5 um under it, and the padding is trimmed by its width, since its length
  can grow to about 11.8 um only.

The old fault patches no longer applied to the rewritten script and were
made again from it. The new fault m4_steering_unit_on_vcas moved the
low-gain imbalance at tt from -0.12 to -2.60 dB on a scratch copy, and DRC
and LVS of the faulted copy stayed clean.

Bias current spread by device group
-----------------------------------

``make bias-sensitivity`` puts 1 mV in series with the gates of one device of
lna_bias (or of M1 or M3 in lna_core) at a time, on an edited copy of the
schematic, and reads the shift of I1 at the operating point at tt and ss_hot.
Each shift is multiplied by the kit's sigma for that device, and the groups
are summed in power. signoff's header loads the continuous models of
``libs.tech/combined``, whose only local draw on a MOS is one threshold shift
per instance, ``sw_mm_vth0/sqrt(w l)`` from ``models_global.spice``. The
nfet_01v8 card scales it by a geometry factor that is 1.59 for a 4/0.15 finger,
so one such finger has 6.9 mV of sigma (the plan had 4.3 mV). An 8/0.35 pfet
finger has 3.5 mV. RB's body and head draws are counted as well. The 30
samples run the same operating point with the kit's own draws.

The share of sigma(I1)/I1 at tt, in %, before (commit 2b66762) and after the
first cut of the change below (K = 4):

================  ========  =========  ========  =========
Group             Before    Share      After     Share
================  ========  =========  ========  =========
pair              9.41      56.5       4.85      46.7
p1 mirror         3.87      9.5        1.14      2.6
p4 mirror         4.84      14.9       1.22      3.0
nm mirror         2.57      4.2        1.39      3.8
replica           4.81      14.8       4.68      43.7
vcas generator    0.07      0.0        0.07      0.0
RB                0.34      0.1        0.34      0.2
root sum square   12.52                7.09
30 samples        12.90                5.79
================  ========  =========  ========  =========

At ss_hot the same budget reads 11.99 % before and 6.94 % after. The budget
agrees with the samples before the change and reads high after it, where the
largest terms are the pair and the replica.

The first cut of the change had four units of mn1 and sixteen of mn4 at the
old current density (K = 4), with RB as four of the old fingers in parallel,
so gm1 was unchanged
(26.0 mS at tt on the operating-point probe). Every unit that hangs from p1 or
p4 has about 150 mV of res_high_po in its source, which cut the two mirrors'
share by three. The nm mirror went from 16/1 to 32/2 at the same current.
The replica is left at its current, so it then held nearly half the
variance. Over 30 samples at tt the ac bench's ``cg_gm_ms`` read 3.18 % of
sigma over mean (``signoff sim signoff/dholna.toml ac --schematic --corner tt
--samples 30``), which later draws did not repeat (see "Beta multiplier
ratio for the gm1 spread" below), and mn4 went to sixteen units of four
fingers (K = 16).

Cascode headroom with the lower foot
------------------------------------

The vcas generator's cascode replica mvc now runs sixteen 4/0.15 fingers on
the unit current instead of one, so vcas sits lower and d1 lands about 0.17 V
under the foot. The foot is 0.35/8 in parallel with 48 diode fingers. Read at
the operating point on a scratch copy of the oppoint bench (schematic, first
cut with K = 4 and RB of 2.85/8.8), in mV above VDSAT:

==============  =====  =====  =====  =====  =====  =====  =====
Corner          M1     M2     M3     M4     d1 V   d2 V   foot V
==============  =====  =====  =====  =====  =====  =====  =====
tt              256    251    539    491    0.380  0.373  0.537
ss_cold         295    292    437    399    0.405  0.399  0.551
ss_hot          219    215    341    298    0.357  0.350  0.528
ff_hot          170    163    626    566    0.323  0.312  0.494
ss_hot_low_rc   195    188    178    118    0.358  0.347  0.556
==============  =====  =====  =====  =====  =====  =====  =====

The foot moves by 28 mV between ss_hot and ss_hot_low_rc. As built (K = 16,
RB of 2.85/15.7, more bias current), the headroom bench on the extracted
cells reads at least 245 mV for M3 and M4 at ss_hot and 159 mV for M1 and M2
at ff_hot (``make signoff`` on commit e197b55), and ``make crossings`` 113.7 mV
for M3 and M4 at ss_hot_low_rc, where d1 and d2 sit within 2 and 6 mV of
their ss_hot values. We did not read the foot itself again. With the foot
resistor alone at 0.35/5.5 and eight mvc fingers, d2 sat at 0.36 V at both
corners but the foot moved by 44 mV. A foot of diodes only sat at 0.62 to
0.65 V, too high for any width we tried.

On the schematic the gain imbalance over 30 samples at tt now reads 0.77 to
1.01 dB (sigma 0.055 dB against 0.184 dB before), so the row misses at
1.04 dB, mean plus 3 sigma. The schematic carries no wire loads since the
cells were drawn, and its nominal imbalance reads 0.76 dB with the old bias
against +0.39 dB on the extracted cells, where the padding on outn was
trimmed. The new bias adds 0.10 dB to the nominal figure (0.87 dB,
``signoff sim signoff/dholna.toml balance --schematic --corner tt --samples
0``), which the padding has to take back once lna_bias is redrawn.

Steering drivers at the lower vcas
----------------------------------

The first drivers of the switched nodes were inverters supplied from vcas,
with 4/0.15 PMOS devices whose well was on vdd, and each node carried its own
30 x 30 um MIM. On the schematic each lg edge dipped vcas by 275 to 373 mV
over the four locked corners, and d1 and d2 fell from about 0.5 V to 0.08 to
0.12 V while the new node charged. We lowered vcas in a scratch copy of
lna_bias (xrx at 4.1 um, d1 at 0.37 V and vcas at 1.25 V at tt) to see what
the bias rework will bring. There the PMOS had 0.05 to 0.2 V of overdrive, the
switched node took about 100 ns to charge, and d1 stayed under 0.12 V for
about 40 ns with one unit of M3 carrying the whole path.

The dip is charge sharing. At every edge the node that rises takes its charge
from vcas, which the vcas generator can only refill at its unit current. The
charge is the node's MIM plus the gates of twelve cascode units, so we moved
the MIM off the switched nodes and onto vcas. A 15 x 15 um MIM on each node
still dipped vcas by 130 to 160 mV, while with none the gates alone dipped it
by 140 to 230 mV against one 30 x 30 um unit on vcas and by at most 65 mV
against four.

Each node is now driven by a transmission gate from vcas and an NMOS
pull-down. The NMOS half has its gate at vdd, so it charges the node to
within a threshold of vcas in about 2 ns at any vcas. The PMOS half sits in an
n-well on vcas, which removes its body effect, and finishes the charge. It
also holds the node on vcas at RF now that the node has no MIM of its own, so
its width is set by S11. Against the old 1.8 pF on each node, S11 at ff_hot
rose 0.38 dB with 4 fingers and 0.27 dB with 12. A 1 ohm short from vcas_hg to
vcas gave back the old figure, and 100 ohm cost 0.2 dB. The pull-downs are
0.42/1, so the node that falls stays up until the other has charged. With
1/0.15 pull-downs both nodes crossed near 0.9 V, and d1 dropped to 0.13 V for
about a nanosecond at ss_cold with the lowered vcas.

With the new drivers the schematic reads the figures below. Dips and d1 are
from the mode bench, the high-gain noise figure is at ss_hot, and "lowered"
is the scratch vcas.

========================  ===============  ===============
Figure                    present vcas     lowered vcas
========================  ===============  ===============
vcas dip, lg rising       41 to 53 mV      37 to 50 mV
vcas dip, lg falling      49 to 65 mV      44 to 63 mV
lowest d1                 0.39 to 0.46 V   0.26 to 0.38 V
mode change               0.03 to 0.15 us  0.02 to 0.19 us
wake-up in low gain       0.13 to 0.58 us  0.13 to 0.63 us
NF at 2.4 GHz, ss_hot     3.84 dB          3.89 dB
S11 at ff_hot             -11.55 dB        -11.61 dB
========================  ===============  ===============

Before the change the same schematic read 3.83 dB of noise figure at ss_hot
and -11.82 dB of S11 at ff_hot at the present vcas. Gains moved by -0.03 to
-0.07 dB. The lowest d1 now sits about 50 mV under its settled value, which
is the vcas dip itself, so more vcas decoupling is the way to lower it
further. Charge recycling (shorting the two nodes together for a few
nanoseconds at each edge) would halve the charge, but needs a delay and a
pulse, and we left it out of this cut.

Balance over 30 mismatch samples at tt, on the schematic, read 0.56 to
1.27 dB in high gain (mean and 3 sigma) and -0.51 to +0.46 dB in low gain.
The old drivers read 0.26 to 1.37 dB and -0.20 to +0.85 dB on the same
schematic, so the high-gain row misses there with either driver, because the
outn padding was trimmed on the extracted cell. The new drivers move the mean
by +0.10 dB in high gain and by -0.35 dB in low gain, which the padding will
have to be trimmed for once the cell is redrawn and extracted.

The drivers add about 100 um of gate width and an n-well on vcas, and the MIM grows
by one 30 x 30 um unit, since the two units taken off the switched nodes go
to vcas. The n-well's junction to the substrate adds capacitance and leakage
on vcas that the schematic does not carry.

Gate width of the transmission gates and the balance of the two modes
---------------------------------------------------------------------

Drawn and extracted with twelve PMOS fingers in each transmission gate, the
balance bench read 0.55 to 0.98 dB in high gain and -1.38 to -0.18 dB in low
gain (mean and 3 sigma of 30 samples at tt, ``make signoff`` on commit
8c68eb1), so the low-gain row failed. The two modes sat 1.56 dB apart at their
means, against about 0.6 dB before the drivers changed. With the steering
buses held to vcas only through the gate's on-resistance, the units that
carry the signal see a gate impedance of their own at 2.4 GHz, and the split
of current between steering and dump units differs between the M3 and M4
paths. On the schematic of lna_core with the extracted bias, the nominal
split was 1.20 dB with twelve fingers, 1.19 dB with a 10 x 10 um MIM on each
bus, 0.81 dB with 20 x 20 um (vcas dip 152 mV), 1.05 dB with a strong
pull-down on the bus that is off, and 0.40 dB with 36 fingers, which is
where the old drivers with 1.8 pF on each bus were (0.43 dB). We kept 36
fingers. The extra junction capacitance on the buses did not raise the dip
(57 to 67 mV). Extracted, the balance now reads 0.33 to 0.68 dB in high gain
and -0.58 to +0.55 dB in low gain (``signoff sim signoff/dholna.toml balance
--corner tt``), without a new trim of the outn padding.

The driver row grew to the left by 24 um, and two layout slips came with it.
With lg_buf added to the channel above row B, the topmost track (en_b) ran
over the body contacts of the driver row, and LVS reported vdd, vss and en_b
shorted. The driver row now sits 0.7 um higher. The vdd drop from the channel
to row B then fell left of row B's vdd bus, which spans only the steering
units, and LVS found the left drivers' n-well on a net of its own. The drop
now has a gap of its own in the driver row at the old place.

Beta multiplier ratio for the gm1 spread
----------------------------------------

With the pair at K = 4 (four single fingers of mn1, sixteen of mn4), the
replica at its current and the extracted lna_core, the gm1 spread row read
4.28 % at tt (``signoff sim`` of ac with 30 samples, lna_bias on the
schematic), and 3.18 %, 3.87 % and 3.95 % in three other draws of the same
circuit, where the numbering of devices or the seed differed. Thirty samples
know a sigma to about 13 %, so a circuit whose spread is about 4 % passes or
fails the 3.5 % row by chance, and the budget above (4.1 % of gm1) says it is
about 4 %. The pair and the replica each held about 45 % of the variance.

These are the attempts, read with ``signoff sim`` of the ac bench over 30
samples at tt, lna_core extracted and lna_bias on the schematic, in the draws
given (default seed, then seeds 7 and 11):

======================================  ======================  ===========
Attempt                                 gm1 sigma over mean     Power at tt
======================================  ======================  ===========
K = 4, replica of 2 fingers             4.28 %                  15.1 mW
K = 4, replica of 4 fingers             2.72 %                  not run
K = 8 (mn4 32 fingers), RB 2.85/12.2    2.78, 3.53, 2.78 %      not run
K = 8, replica of 4 fingers             2.13 %                  not run
K = 16 (mn4 64 fingers), RB 2.85/14.2   1.78, 2.54, 2.17 %      not run
K = 16, RB 2.85/15.2                    not run                 16.45 mW
K = 16, RB 2.85/16                      2.63 % at ss_cold       15.52 mW
======================================  ======================  ===========

A larger replica would cut its share as well, but it needs current, which
the plan keeps for the budget, so we left it at two fingers.

The voltage across RB at a given unit current grows as 1 - 1/sqrt(K), so
K = 16 puts 1.5 times the old voltage across RB. The pair's offset then
moves the current 1.5 times less for the same current and mn1 area, which
keeps the replica at its current (the plan's power budget). mn4 is sixteen
units of four fingers, each unit in its own well. RB went to four 2.85/15.7
fingers to bring gm1 back near 21 mS at ss_hot, where the noise figure
binds. At 2.85/16 the nominal noise figure at ss_hot read 4.348 dB against
the 4.35 dB row, at 2.85/15.7 it reads 4.328 dB, with 15.86 mW at tt against
the 16 mW budget. Extracted, gm1 reads 2.32 % at tt over 30 samples, and the
noise figure at ss_hot 4.25 to 4.44 dB over 30 samples.

The bias as built
-----------------

``make bias-sensitivity`` on commit e197b55 (schematic, K = 16) gives this
budget, in % at one sigma:

================  =====  =======  =====
Group at tt       I1     Share    gm1
================  =====  =======  =====
pair              2.25   18.0     1.30
p1 mirror         0.77   2.1      0.44
p4 mirror         0.84   2.5      0.49
nm mirror         0.97   3.3      0.56
replica           4.58   74.0     2.55
vcas generator    0.07   0.0      0.06
RB                0.22   0.2      0.13
root sum square   5.32            3.00
30 samples        3.75
================  =====  =======  =====

At ss_hot the sum reads 5.20 % of I1 and 2.89 % of gm1. The replica now
holds three quarters of the variance, so it is the next lever if the spread
must shrink again, at the cost of current. Extracted, the gm1 spread row
reads 2.32 % (``make signoff`` on commit e197b55), and gm1 (the ac bench's
``cg_gm_ms``) reads 23.84 mS at tt, 21.58 mS at ss_cold, 20.95 mS at ss_hot
and 25.32 mS at ff_hot, so it still follows RB over the corners.

Two tones of -30 and -25 dBm at 2.4 GHz on the extracted cells, high gain
(``make two-tone``), read IIP3 of 5.56 and 5.42 dBm at tt and 0.60 and
-0.12 dBm at ss_hot before the change (commit 2b66762), and 5.87 and
5.81 dBm at tt and 2.98 and 2.70 dBm at ss_hot after it (commit e197b55).
With M3 and M4 at 245 mV or more above VDSAT at ss_hot instead of 161 mV, the
slow corner gains 2.4 to 2.8 dB of the 3 dB it lost with the shorter RB.

The fault ``pair_in_one_well`` draws the pair in one p-well on src4. mn1 is
then forward biased by the voltage across RB, and the noise figure at ss_hot
reads 4.53 dB against the 4.5 dB limit (``make signoff`` on commit e197b55),
so the catch is narrow. The gm1 spread row would not see it, since it is a
shift of every sample, not a spread.


Model IIP3 and the even-order products
--------------------------------------

The model with one cubic per path read IIP3 7.23 dBm at tt, against 5.81 dBm
from two tones of -25 dBm on the extracted cells (``make two-tone``, commit
e197b55). Reading each output on its own showed where the rest came from. The
CS output's lower IM3 sideband (2.37 GHz) stood 15 dB above its upper one,
and both outputs carried 4 to 5 mV at the 20 MHz tone spacing, about 25 dB
below the tones, while the model made no even-order product at all. M1's
square-law current leaves products at the spacing and at twice the tone on
rfin, where the choke is 12.6 ohm at 20 MHz but 2 ohm at DC, and M2 mixes
them with the tones back into the band. A single tone sees only the DC shift
and the harmonic, so a cubic fitted from its compression cannot carry this.

Each path now has a square term, read from the second harmonic of its output
in the high-gain tone runs. The second harmonic is not in phase with the
square of the tone (the CS path reads 2.32 + 1.54j per volt at tt), so the
quadrature part goes into a square-law charge beside the square term, which
acts like the voltage-dependent capacitances of M1 and M2. The three levels
give both within 0.4 to 2.2 % of their mean over the corners (the bench's
``fit_square`` spread, ``make signoff`` on commit a82e1a5). The square terms
also compress the model, through the harmonic and the DC shift they leave on
rfin, so the cubic terms are fitted through the model: it is run at the same
levels, its compression is read as a cubic, and c3 is moved by what is
missing, twice.
The bench's own choke and pad supply the memory at the spacing.

Attempts at tt, model against two tones on the extracted cells:

=====================================  =========  =========  =========  =========
Model                                  IIP3 high  IIP3 low   P1dB high  P1dB low
=====================================  =========  =========  =========  =========
cubic only (the first model)           +1.42 dB   -          -          -
square terms, cubic fitted directly    +0.34 dB   -1.58 dB   -          -
square terms, cubic through the model  -0.07 dB   -1.06 dB   +0.68 dB   -1.21 dB
same, with the square-law charge       +0.77 dB   -0.19 dB   +0.79 dB   -1.54 dB
same, tone runs in 4 ps steps          +0.70 dB   -0.12 dB   +0.77 dB   -1.48 dB
=====================================  =========  =========  =========  =========

The transistors read 5.81 dBm in high gain (two tones of -25 dBm) and
8.10 dBm in low gain (-15 dBm), with P1dB -6.81 and +0.32 dBm (the
linearity bench at tt, ``signoff sim signoff/records/linearity.toml
linearity --corner tt``, on the code of commit f3f5b70). The model rows come
from fits of the same transistor runs with each attempt's code. Of these only
the last three were committed (f3f5b70, d4b6b7b and a82e1a5), and the last
row is the model as built, from ``make linearity`` on a82e1a5. The tone runs
of the fit moved to 4 ps steps to keep the sign-off within its time (design
note below). The square terms in low gain were
first read from the low-gain harmonic (2.72 per volt on the CS path against
2.32 in high gain), which left the model 1.4 dB low there. M1 and M2 and the
input node do not change with the mode, so the high-gain square terms now
serve both modes. The low-gain cubic terms are about half the high-gain ones
on the CS path, because in high gain the cascodes and the loads add their
own compression. With the charge the model stays within 1 dB of the cells'
IIP3 in both modes at tt, at the cost of the high-gain figure, which moved
from 0.07 dB low to 0.70 dB high. The low-gain P1dB stays 1.5 dB low, because
the cubic fitted at -30 to -18 dBm overstates the compression at 0 dBm there.
The linearity record gives every corner.

The output swing is a logistic fall of each path's current as its output
nears vfloor, fitted by running the model at -12 and -6 dBm in high gain. Two
parameters meet two levels exactly, so the fit itself proves nothing about
the form, and the two trade against each other: between the fits of commits
f3f5b70 and a82e1a5 (the square-law charge and the 4 ps steps came between)
the floor of the CG path at ff_hot moved from 0.21 to 0.02 V, with a knee of
116 mV instead of 36 mV. The linearity record compares the whole
compression curve with the cells at seven levels a mode, and the model's
high-gain P1dB stays within 1.1 dB of the cells' at every corner.


Sign-off time with the model of both modes
------------------------------------------

The model bench with both modes ran its transistor decks one after another,
about 3.5 minutes a corner, and the fault that loads rfin reran it at every
corner. ``make signoff`` took 12 min 20 s on 8 cores on commit 1fbc6b7 (the
spec rows 310 s, the faults 408 s), against about 6 minutes before. Running
the five transistor decks at once brought one corner from 3.3 to 1.2 minutes
alone, but ``make signoff`` still took 10 min 10 s on c3b903f with 62 min of
CPU, because the machine was then full. Two changes cut the CPU. The tone
runs moved from 2 ps to 4 ps steps, which moves the cubic terms by 0.2 % and
the second harmonic by 0.6 % at tt and saves a third of their time. The
model's S11 row moved to a bench of its own that fits only the linear part
(``model_match``), since S11 depends on nothing else, so the fault reruns
that bench in seconds. ``make signoff`` then took 6 min 20 s on a82e1a5
(spec 257 s, faults 99 s, 39 min of CPU).


IIP2 from out-of-band tones
---------------------------

Two tones of -25 dBm at 1.0 and 1.4 GHz on the extracted cells in high gain
give IIP2 +10.2 dBm at the sum (2.4 GHz) and +9.9 dBm at the difference
(0.4 GHz) at tt, and +12.1 and +10.7 dBm at ss_hot (``make iip2`` on commit
64d5195). Over 30 mismatch samples at tt the sum spans 8.6 to 11.9 dBm and
the difference 8.3 to 11.1 dBm (``make iip2-samples``, same commit). At
-31 dBm the products fall by 11.9 dB at tt, so they stand clear of the
integrator's floor. At ss_hot the sum falls by only 11.2 dB, which we have
not looked into.

The IM2 on rfin times the differential gain from rfin would give +8.1 dBm on
its own, near the +8 dBm that a first estimate gave. Most of that IM2 is M1's
own current, which also flows into outp, so the noise-cancelling condition
removes it from the differential output as it removes M1's noise. Unit
currents injected at d1 and d2 were fitted to the IM2 at the three pins
(within 2.3 %). They put M2's own second-order current in charge: -43.1 dBm
against -41.9 dBm at the output for the sum, and -37.8 against -37.0 dBm for
the difference. M1's share is 8 to 20 dB lower, and the common-mode IM2 that
leaks through the paths' mismatch is near -62 dBm. Over the samples the IIP2
at the sum follows M2's IM2 current dB for dB.

IIP2 would rise with M2 at a higher overdrive for the same gm2, with fewer
units and a gate bias of its own. At square law that gives about 3 dB for
1.4 times M2's current, up to some 9 dB before M1's share takes over at the
sum. This was not simulated, and the extra current is outside the 16 mW
budget.


Ratio of RB for the low-power mode
----------------------------------

The low-power mode lowers the constant-gm target by making RB longer, and
the ratio was chosen on the extracted lna_core with lna_bias on the
schematic, with a switch in place (``signoff sim`` of the ac bench on a
scratch copy of the configuration without lna_bias's layout, commit
c7127d8). With the same 2.85/15.7 um finger, RB as before is four fingers'
worth, and a switched section in parallel can only give 1.33, 2 or 4 times
with single fingers. Pairs of fingers in series give 8/5 = 1.6 times with
five pairs always on and three switched, and the high-power RB is exactly as
before. At 1.6 times S11 with lp high reads -9.24 dB at ss_hot and -9.27 dB
at ss_cold, and the power at tt 9.08 mW. At 2 times (four pairs switched)
S11 read -8.13 dB at ss_hot and -8.17 dB at ss_cold, only 0.13 dB inside the
limit against the 1 dB that the mode keeps, with 7.06 mW at tt at the
operating point. We kept 1.6.


Low-power switch on RB
----------------------

The switch carries three eighths of RB's current with lp low, so its
on-resistance adds to RB there. With eight 4/0.15 fingers the switch dropped
1.8 % of the voltage on src4 at tt and 2.1 % at ss_hot, and the CG path's
gm1 fell by 0.44 to 0.52 % over the four corners against the same
configuration without the switch (23.83 to 23.72 mS at tt, 20.94 to
20.83 mS at ss_hot). That is inside the 1 % allowed, but the high-gain noise
figure at ss_hot had 0.02 dB to its 4.35 dB row. With 24 fingers the drop is
0.61 % at tt and 0.72 % at ss_hot, and the noise figure at ss_hot reads
4.3323 dB against 4.3291 dB without the switch (same configuration). On
both cells extracted gm1 reads 23.825 mS at tt against 23.845 mS on commit
a82e1a5.


Fast-charge time with lp high
-----------------------------

The timer charges its capacitor from a 1/64 copy of the unit current, which
falls 1.7 times with lp high, so Tfc would grow with it and fc could stay
high into the function bench's gain window. A second copy joins with lp
high. An equal copy (1/0.35 with a 0.35/130 um source resistor) gave Tfc
0.64 us at tt against 0.79 us at high power (0.80 times), and a copy of
0.7/0.35 with 0.35/186 um gave 0.92 times, since Tfc also holds delays that
do not scale with the current. A copy of 0.5/0.35 with 0.35/260 um (ten
pieces of the first copy's 26 um) gives Tfc within 1.3 % of its high-power
value at the four corners (0.80 against 0.79 us at tt, 1.01 against 1.00 us
at ss_cold), with lna_bias on the schematic. On both cells extracted it stays
within 3 % (0.69 against 0.67 us at ff_hot, ``make signoff`` on b6b506a).


Fault of the low-power mode
---------------------------

The first slip planted for the mode returned a fourth pair of RB through the
switch, so that RB is twice as long with lp high. The ac bench read S11 with
lp high at -8.13 dB at ss_hot and -8.17 dB at ss_cold, inside the -8 dB row,
so nothing caught it. The fault kept is the opposite slip, a switched pair
returned to vss, which leaves RB only 8/6 times as long with lp high and
read 11.2 mW at tt at the operating point (lna_bias on the schematic). In the
sign-off's fault run on both cells extracted it reads 11.22 mW against the
10 mW row (``make signoff`` on b6b506a). The power
row reads the mode bench, whose transient takes seconds, rather than the
wake bench.


Tests that passed on approx's absolute tolerance
------------------------------------------------

While adding a test with unequal mixer capacitances, its planted slip (outp's
capacitance read from outn's) still passed. pytest.approx keeps an absolute
tolerance of 1e-12 beside the relative one, so 200 fF and 310 fF compare
equal, and so did the fit tests of capacitances, time constants and charges,
which would have passed any value within a picofarad or a picosecond. Those
tests now give no absolute tolerance, and they still pass. Each of the two
new tests was seen to fail with its slip in the working copy.


Imbalance at the slow corners
-----------------------------

The specification states the gain imbalance at the typical corner, and its
rows run there. Run over 30 mismatch samples at the other locked corners
(``make balance-corners`` on commit a01d0fc), the imbalance exceeds 1 dB at
the slow corners: in high gain 0.75 to 1.12 dB at 3 sigma at ss_hot, and
with lp high 0.75 to 1.47 dB at ss_cold, against 0.31 to 0.71 dB and 0.31 to
0.93 dB at tt (``make balance-200``). The high-gain path is unchanged by the
low-power mode (gm1 within 0.1 % of commit a82e1a5), so this was there
before and had not been run. The mean rises by about 0.4 dB from tt to
ss_hot in every mode, while the means of the modes at tt sit at 0.51 dB
(high gain), 0.62 dB (lp high) and -0.03 dB (low gain) with 3 sigma of
0.2 to 0.6 dB. Cpad_n moves every mode by about 0.12 dB per 10 fF, so no
trim of it brings all three modes within 1 dB at both tt and the slow
corners; taking 0.2 dB off would leave low gain at -0.76 dB and lp high at
1.27 dB at ss_cold. We have not changed the circuit for it. Cpad_n is
trimmed again on the macro's extraction, and the cause of the corner shift
(the outputs' resonances against their loads) is the place to look.


IIP3 with lp high
-----------------

The design plan expected the two-tone IIP3 to fall in the low-power mode with
the lower overdrive. On the extracted cells it rises instead, from 2.77 to
5.04 dBm at ss_hot and from 5.82 to 5.98 dBm at tt (``make two-tone`` on
commit a01d0fc, tones of -30 and -25 dBm, the worse of the two levels). The
outputs sit higher with the loads' current 1.7 times lower, and the output
side compresses first, as the model's output swing showed. d1 and d2 sit 30
to 160 mV lower with lp high, since vcas follows the unit current, so the
cascodes gain headroom from both ends while M1 and M2 keep less VDS at a
lower VDSAT. We have not separated these effects, and the headroom rows run
with lp low only.


Schematic balance without the outputs' wiring
---------------------------------------------

Cpad_n was trimmed on the extracted lna_core against the wiring that Magic
finds on its outputs, 62 fF on outp and 104 fF on outn (to d1, d2, vdd, vss,
the cascode gates and each other). The schematic carried none of it, so
there outn had about 20 fF too much against outp for RL2 Cout_n = RL1
Cout_p. Every sign-off bench simulated the extracted cells, so nothing showed
it until the schematic_balance bench ran the schematics over 30 mismatch
samples at tt (``signoff sim signoff/dholna.toml schematic_balance --corner
tt`` on commit 4735ca3): 0.859 dB with no mismatch and 0.69 to 1.06 dB at
mean and 3 sigma, against 0.506 dB and 0.34 to 0.69 dB on the extracted
cells.

The sign-off's LVS takes no ideal element inside a drawn cell's schematic,
so the estimate cannot sit in lna_core. The top level carries it behind its
cell_wiring parameter, which the benches that simulate the schematics beside
the extracted cells set (schematic_balance, schematic_match, headroom). With
it off the capacitors are 0 F, and the balance bench on the extracted cells
at tt printed the same figures as before. Decks that the sign-off itself runs
with ``--schematic`` (``make oppoint``, ``make bias-sensitivity``) leave it
off, which changes nothing at the operating point.

The sizing was tried three ways in scratch runs of the bench's schematic
deck at tt with no mismatch, against 0.506, -0.027 and 0.617 dB on the
extracted cells in high gain, low gain and with lp high:

* each net's whole capacitance to vss read 0.519, 0.131 and 0.615 dB;
* the 8.5 fF between the outputs kept as a coupling capacitor, the rest to
  vss, read 0.411, 0.018 and 0.504 dB;
* the first with the wiring of d1 and d2 as well (97 and 149 fF) read 0.480,
  0.110 and 0.575 dB.

We kept the first. With each of them low gain stays 0.05 to 0.16 dB and 1.7
to 2.3 deg above the extracted cells, so the rest of that difference lies
elsewhere and was not chased. With the estimate the schematics read 0.35 to 0.72 dB in high
gain over the same samples (commit a1d8d9e), and follow the extracted cells
within 0.04 dB at the other locked corners (``make balance-corners`` on
commit 2b2e971).
