# dholna

dholna is a power-gated, noise-cancelling balun LNA on SKY130 for the 402 MHz to
2.5 GHz receiver of a wearable patch chip. It takes a single-ended 50 ohm antenna
input and gives a balanced pair to a passive I/Q mixer. A common-gate stage (M1)
matches the input and drives outp. A common-source stage (M2, twice M1) driven
from the same input node gives the antiphase output on outn and cancels M1's
channel noise at the differential output, because RL1 = Rs gm2 RL2. The CG
path's transconductance, which sets the match, reads 23.8 mS at tt on the
extracted cells (21.0 to 25.3 mS over the corners, the ac bench's `cg_gm_ms`),
against 1/Rs = 20 mS. It is the coil current over v(rfin) at 100 MHz, so it
reads less than M1's own gm on the schematic (26.7 mS at tt, 23.2 to 29.2 mS
by `make oppoint`), of which about 6 % is lost to M1's output conductance
against the cascode. A constant-gm bias holds gm1 over the corners, draws about
0.1 uA with en low, and brings both drain currents back within 2 % in well
under 2 us. A static pin lg selects a low-gain mode for strong interferers:
the cascodes steer four fifths of each drain current to vdd, so the gain
falls by about 14 dB while the input stays matched and the outputs balanced.
A second static pin lp selects a low-power mode for links with margin to
spare: a switch opens three of the eight branches of the beta multiplier's
resistor RB, which makes RB 1.6 times longer, so the bias settles at a lower
gm1 and the supply power falls from 15.8 to 9.1 mW at tt. M1 and M2 keep one
gate bias, so the match, the balance and the noise-cancelling ratio hold,
while the noise figure rises by about 0.3 to 0.7 dB.

```
                vdd                                        vdd
                 |                                          |
           L1 16 nH (bench)                           L2 8 nH (bench)
                 | lp1                                      | lp2
           RL1 300 ohm                                RL2 150 ohm
                 +------ outp --- mixer                     +------ outn --- mixer, Cpad_n
  vcas    ---| M3a (1 unit)                   vcas    ---| M4a,b (2 units)
  vcas_hg ---| M3b-e (4 units)                vcas_hg ---| M4c-j (8 units)
                 |        vdd                               |        vdd
                 |         |                                |         |
                 +--| M3d (4 units) --- vcas_lg             +--| M4d (8 units) --- vcas_lg
                 | d1                                       | d2
         vg ---| M1, CG, 5 units, body on rfin       +---| M2, CS, 10 units
                 |                                   |      |
 Rs -- pad/bond -- rfin ----------------- Cc 16 pF --+     vss
    |                                                |
  choke (bench)                          vg --- Rb --+  fast-charge switch across Rb (fc)
    |
   vss                    en --> lna_bias --> vg, vcas, fc

   lg --> transmission gates from vcas --> vcas_hg (vcas in high gain, vss in low gain)
                                        --> vcas_lg (vss in high gain, vcas in low gain)

   lp --> lna_bias: RB = 5 pairs to vss || 3 pairs through a switch to vss
          (switch on, RB as before, with lp low; open, RB 1.6 times, with lp high)
```

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, chip side of the pad; M1's current returns through an external choke |
| outp, outn | output | in-phase (CG path) and antiphase (CS path) outputs, to the mixer |
| lp1, lp2 | passive | tops of RL1 and RL2, to the 16 nH and 8 nH peaking coils |
| en | input | enable, active high, 1.8 V CMOS; low puts dholna to sleep |
| lg | input | low-gain select, active high, 1.8 V CMOS, static; ignored while en is low |
| lp | input | low-power select, active high, 1.8 V CMOS, static; ignored while en is low; independent of lg |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

## Results

The table gives each row on the extracted cells, at the typical corner (tt,
1.8 V, 27 C) and at the worst of the four locked corners, from `make signoff`
on commit b6b506a. Both cells are drawn by their Magic scripts, pass DRC and
LVS, and are extracted with capacitance. Every bench simulates the extracted
netlists, those that compare the schematics with them too, and the model is
fitted from them at each corner. The margin is the
distance from the limit to the worst figure. Rows marked "own" are the
project's own, with the limits of the design plan, and gate CI like the
specification's. Rows that name lp are taken with lp high and lg low unless
they say otherwise, and every other row with lp low. The schematic_imbalance
row is taken on the schematics of both cells instead, and its figure comes from
`signoff sim signoff/dholna.toml schematic_balance --corner tt` on commit
a1d8d9e.

| Row | Limit | tt | Worst | Margin |
|---|---|---|---|---|
| Gain, least from 0.4 to 2.5 GHz | at least 11 dB | 17.93 dB | 16.64 dB (ss_hot) | 5.64 dB |
| Noise figure at 2.4 GHz | at most 4.5 dB | 3.70 dB | 4.33 dB (ss_hot) | 0.17 dB |
| S11, greatest from 0.4 to 2.5 GHz | at most -8 dB | -10.56 dB | -9.98 dB (ff_hot) | 1.98 dB |
| Input reflection, 10 MHz to 20 GHz | at most 0 dB | -0.34 dB | -0.33 dB (ss_hot) | 0.33 dB |
| Phase margin of the bias loop | at least 45 deg | 67.1 deg | 65.6 deg (ff_hot) | 20.6 deg |
| Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples | within 1 dB | 0.34 to 0.69 dB (extracted) | tt only | 0.31 dB |
| Phase error at 2.4 GHz, same samples | reported | 3.8 to 4.8 deg | tt only | |
| Gain imbalance at 2.4 GHz on the schematics, mean and 3 sigma of 30 mismatch samples (own) | within 1 dB | 0.35 to 0.72 dB (schematic) | tt only | 0.28 dB |
| Power | at most 23 mW | 15.81 mW | tt only | 7.19 mW (0.19 mW to the plan's 16 mW budget) |
| Power-down current | at most 2 uA | ff_hot only | 0.112 uA (ff_hot) | 1.89 uA |
| Wake-up to 2 % of both drain currents | at most 2 us | 0.25 us | 0.67 us (ss_cold) | 1.33 us |
| Whole circuit from sleep, 2.4 GHz tone gain | at least 11 dB | 18.24 dB | 16.96 dB (ss_hot) | 5.96 dB |
| M1 current after a 50 us supply ramp, en high | at least 1 mA | 2.44 mA | 1.93 mA (ss_cold) | 0.93 mA |
| Model gain less transistor gain at 2.4 GHz | within 0.5 dB | 0.101 dB | 0.148 dB (ff_hot) | 0.352 dB |
| IIP3 at 2.4 GHz, two tones on the model (stretch) | at least -12 dBm | 6.56 dBm | 3.17 dBm (ss_hot) | 15.2 dB |
| Model gain less transistor gain at 2.4 GHz in low gain (own) | within 0.5 dB | 0.171 dB | 0.298 dB (ff_hot) | 0.202 dB |
| Model IIP3 at 2.4 GHz in low gain (reported) | | 8.22 dBm | 6.43 dBm (ss_cold) | |
| Model S11, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.51 dB | -9.98 dB (ff_hot) | 1.98 dB |
| Model bias time constant (own) | at most 0.511 us | 0.063 us | 0.171 us (ss_cold) | 0.340 us |
| Gain step at 2.4 GHz, high gain less low gain (own) | 12 to 16 dB | 14.00 dB | 13.79 dB (ff_hot), 14.01 dB (ss_cold) | 1.79 dB |
| Gain at 2.4 GHz in low gain (reported) | | 4.30 dB | 3.16 dB (ss_hot) | |
| S11 in low gain, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.83 dB | -10.49 dB (ff_hot) | 2.49 dB |
| Noise figure at 2.4 GHz in low gain (own) | at most 15 dB | 12.86 dB | 13.72 dB (ss_hot) | 1.28 dB |
| Gain imbalance in low gain, mean and 3 sigma of 30 samples (own) | within 1 dB | -0.56 to 0.56 dB | tt only | 0.44 dB |
| Phase error in low gain, same samples (reported) | | -3.0 to -1.9 deg | tt only | |
| Mode change, lg edge until both drain currents are within 2 %, either edge (own) | at most 0.5 us | 0.028 us | 0.045 us (ss_cold) | 0.455 us |
| Wake-up in low gain, en edge with lg high (own) | at most 2 us | 0.24 us | 0.67 us (ss_cold) | 1.33 us |
| Power-down current with lg high (own) | at most 2 uA | ff_hot only | 0.112 uA (ff_hot) | 1.89 uA |
| Noise figure at 2.4 GHz in high gain with the dump units (own) | at most 4.35 dB | ss_hot only | 4.33 dB (ss_hot) | 0.02 dB |
| Recovery from a 3 ns low pulse on en (own) | at most 2 us | 0.14 us | 0.51 us (ss_cold) | 1.49 us |
| Drain currents, schematic against extracted cells at the operating point (own) | within 1 % | 0.000 % | 0.000 % (ss_hot) | 1.0 % |
| Move of either drain current in 200 ns of transient from the operating point (own) | at most 0.2 % | 0.000 % | 0.000 % (ss_hot) | 0.2 % |
| Noise figure at 2.4 GHz, every one of 30 mismatch samples (own) | at most 4.5 dB | ss_hot only | 4.24 to 4.41 dB (ss_hot) | 0.09 dB |
| Gain step at 2.4 GHz, every one of 30 mismatch samples (own) | 12 to 16 dB | ss_hot only | 13.66 to 14.05 dB (ss_hot) | 1.66 dB |
| gm1, sigma over mean of 30 mismatch samples (own) | at most 3.5 % | 2.49 % | tt only | 1.01 % |
| VDS less VDSAT of M3 and M4, high gain (own) | at least 200 mV | 449 mV | 249 mV (ss_hot) | 49 mV |
| VDS less VDSAT of M1 and M2, high gain (own) | at least 150 mV | 251 mV | 159 mV (ff_hot) | 9 mV |
| vcas dip at an lg edge (printed, the plan aims at 100 mV) | | 66 mV | 67 mV (ff_hot) | |
| Power with lp high (own) | at most 10 mW | 9.08 mW | tt only | 0.92 mW |
| Gain with lp high, least from 0.4 to 2.5 GHz (own) | at least 11 dB | 16.47 dB | 15.01 dB (ss_hot) | 4.01 dB |
| Noise figure at 2.4 GHz with lp high (own) | at most 5.5 dB | 4.14 dB | 5.06 dB (ss_hot) | 0.44 dB |
| Noise figure at 2.4 GHz with lp high, every one of 30 mismatch samples (own) | at most 5.5 dB | ss_hot only | 4.87 to 5.26 dB (ss_hot) | 0.24 dB |
| S11 with lp high, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.10 dB | -9.26 dB (ss_hot) | 1.26 dB |
| Gain imbalance with lp high, mean and 3 sigma of 30 samples (own) | within 1 dB | 0.34 to 0.90 dB | tt only | 0.10 dB |
| Phase error with lp high, same samples (reported) | | 5.1 to 6.9 deg | tt only | |
| lp edge, either way, until both drain currents are within 2 % (own) | at most 1 us | 0.38 us | 0.51 us (ss_hot) | 0.49 us |
| Wake-up with lp high (own) | at most 2 us | 0.35 us | 0.60 us (ss_cold) | 1.40 us |
| Fast-charge time Tfc with lp high (own) | at most 1.5 us | 0.90 us | 1.18 us (ss_cold) | 0.32 us |
| Phase margin of the bias loop with lp high (own) | at least 45 deg | 66.6 deg | 64.3 deg (ff_hot) | 19.3 deg |
| Power-down current with lp high (own) | at most 2 uA | ff_hot only | 0.166 uA (ff_hot) | 1.83 uA |
| M1 current after a 50 us supply ramp, en and lp high (own) | at least 0.8 mA | 1.42 mA | 1.11 mA (ss_cold) | 0.31 mA |
| Whole circuit from sleep with lp high, 2.4 GHz tone gain (own) | at least 11 dB | 16.79 dB | 15.35 dB (ss_hot) | 4.35 dB |
| Gain step at 2.4 GHz with lp high (own) | 12 to 16 dB | 14.07 dB | 14.01 dB (ff_hot), 14.08 dB (ss_cold) | 1.92 dB |
| S11 with lp and lg high, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.26 dB | -9.34 dB (ss_hot) | 1.34 dB |

The corners are those of the specification: tt; ss_cold (ss, 1.62 V, 0 C,
high resistors and capacitors); ss_hot (the same at 70 C); ff_hot (ff,
1.98 V, 70 C, low resistors and capacitors). The model rows of our own carry
limits of the specification over to the fitted model: the model gain limit
to its low-gain gain, the input match limit to its S11, and the wake-up
limit to its bias time constant (2 us over ln 50). The model has no lp pin
yet, so its rows are taken with lp low. The high-gain noise figure at ss_hot
has 0.17 dB of margin to the specification and 0.02 dB to the 4.35 dB that
the plan keeps with the dump units in place, with the low-power switch and
its wiring in place. The headroom rows read VDSAT from the schematic's device
probes and VDS both from the extracted cells' node voltages and from the
schematic, and keep the lesser. Every row is met. `signoff/pending`, which
CI prints, holds no row that fails. It lists two parts that are not built
yet: the IP drawn as one macro, and the model's lp pin.

The thinnest margin of the low-power mode is its gain imbalance over
mismatch, 0.10 dB, because the imbalance of every mode sits above zero
(means of 0.51 dB in high gain and 0.62 dB with lp high, 0.00 dB in low
gain). Cpad_n on outn sets that offset, and it is trimmed again on the
extraction of the IP drawn as one macro, where the outputs' wiring changes.

The supply power of each state, at the operating point of the ac bench in
the same run, is:

| State | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lp low, high gain | 15.81 mW | 11.22 mW | 12.84 mW | 23.10 mW |
| lp low, low gain | 16.18 mW | 11.37 mW | 13.04 mW | 24.18 mW |
| lp high, high gain | 9.08 mW | 6.37 mW | 7.42 mW | 13.44 mW |
| lp high, low gain | 9.20 mW | 6.43 mW | 7.49 mW | 13.77 mW |

Low gain draws 1 to 5 % more than high gain. d1 and d2 sit about 30 mV
higher there, with the dump units' drains on vdd, which we take to be the
cause, but it was not separated further.
The wake bench's settled power agrees with the first and third rows to
0.01 mW. With lp high the fast-charge time stays within 3 % of its
high-power value (0.90 against 0.89 us at tt, 1.18 against 1.16 us at
ss_cold), and vg settles in 0.18 to 0.32 us, so fc still opens at least
3.5 times later than vg settles.

The schematic is written finger by finger as the layout extracts it, so its
drain currents equal the extracted cells' (the schematic_match row). Its
top level carries the wiring that the extraction finds on outp and outn
(62 and 104 fF, to vss) behind dholna's cell_wiring parameter, which the
schematic benches set, because the sign-off's LVS takes no ideal element
inside a drawn cell. Cpad_n is trimmed against that wiring, so with it the
schematic's imbalance follows the drawn cells'. Over the same 30 samples at
tt the schematics read 0.35 to 0.72 dB at mean and 3 sigma in high gain
(0.34 to 0.69 dB extracted), -0.35 to 0.58 dB in low gain and 0.36 to
0.91 dB with lp high, and a phase error of 4.1 to 4.8 deg in high gain
(schematic_balance run above). Only the high-gain figure is a row. The
schematic figures of the first cut, before the cells were drawn, no longer
describe the circuit and are left to the history of the design notes.

The datasheet (`doc/datasheet.rst`) gives every row in both gain modes with
its minimum, typical and maximum and the corner of each, the pins and
operating conditions, the main curves, the Verilog-A model of both gain
modes with its fitted parameters, and the linearity, ageing and Touchstone
records with the commands that made them. The datasheet and the model do not
cover the low-power mode yet: both are taken with lp low, and the mode's
figures are those of this README.

Each drawn cell also has a configuration of its own, which runs DRC, LVS,
extraction and one row on that cell alone at tt, ss_hot or ss_cold, and
ff_hot (`make signoff` on commit b6b506a):

| Configuration | Row | Limit | Extracted |
|---|---|---|---|
| `signoff/lna_core.toml` | Gain of the gain stage alone at 2.4 GHz, bias held by the bench | at least 11 dB | 18.20 dB at tt, 16.71 dB at ss_hot |
| `signoff/lna_bias.toml` | en edge until vg stays within 2 % of its final value | at most 1 us | 0.074 us at tt, 0.120 us at ss_cold |

## Layout

| Cell | Drawn area (bounding box) |
|---|---|
| lna_core | 31,217 um2 |
| lna_bias | 25,018 um2 (189.6 by 132.0 um) |

![lna_core](doc/figures/lna_core_layout.png)

lna_core holds two rows of unit devices, 4/0.15 um fingers in six-finger
units. Row A interleaves M1 and M2 1:2 with dummies at both ends, each unit in
its own p-well over one deep n-well, with M1's wells tied to rfin and M2's and
the dummies' to vss. Row B holds the cascodes in the same common-centroid
order. Each steering unit is drawn with its dump unit as one device of twelve
fingers, so the two share the source strip between them, with the dump
fingers on the outer side; the unit of M3 and the two of M4 that stay on vcas
sit in the middle. The lg and en inverters, the transmission gates that drive
vcas_hg and vcas_lg (each PMOS half of 36 fingers in an n-well of its own on
vcas) and the pull-downs sit left of the loads, and the decoupling is a row of
four MIMs above, three 30 x 40 um units on vcas and one 30 x 30 um unit on vg. The
loads RL1 and RL2 are one interdigitated array of res_high_po units with
dummies above the rows, with the padding capacitor on outn beside them. Cc is an array of sixteen 1 pF MIM units below
the rows, with its bottom plate on rfin.

![lna_bias](doc/figures/lna_bias_layout.png)

lna_bias is folded into four rows about 190 um wide, so that it can sit on
lna_core, each row over a channel of met3 tracks of its own. Nets that reach
more than one row are joined by met4 straps at the left end of the rows. The
bottom row holds the en and lp buffers, the power-down and start-up devices,
the fast-charge timer with its two copies and their resistors, and the fc
driver, with the MIMs of the bias loop and of the timer above the buffers.
Its channel carries the cell's ports (en, lp, vg, vcas, fc, vdd, vss). The
second row holds RB's sixteen fingers, the 24-finger low-power switch beside
them, the vg replica and the vcas generator. The three switched pairs of RB
sit on fingers 2 and 3, 7 and 8, and 12 and 13, so that the switched and the
fixed pairs share a centroid. The third row is the beta multiplier's pair, a
row of isolated p-wells under one deep n-well, one unit to a well in
common-centroid order (D B B A B B B B A B B B B A B B B B A B B D), where A is
one finger of mn1 on vss, B four fingers of mn4 on src4 and D a dummy on vss,
followed by the interleaved halves of the comparison mirror. The top row
holds the PMOS diodes and their copies, alternating with dummies at both
ends, each unit with its source resistor beside it. The PNGs are drawn from
the GDS by `make figures`.

The p-well to deep n-well junctions of the isolated wells are not extracted as
devices by Magic. They are carried in the undrawn top level
(`circuits/dholna.spice`), sized from the drawn wells, so the schematic and
the extracted runs both see them. They use a card of the project's own with
the capacitance and leakage of the kit's p-well to deep n-well junction and no
series resistance, because the kit's card leaves about 1e-11 ohm in each
diode, which spoiled the operating point (design notes).

## Records outside CI

These runs take longer than CI should, or use corners of their own. Each was
made once on the extracted cells, on the commit that its entry names.

- Crossings of the specification's ranges that the locked corners do not
  name (slow and cold with low resistors, fast and hot at low supply, fast
  devices with high resistors and capacitors, and others), ten corners in all,
  by `make crossings` from `signoff/crossings/crossings.toml` on commit
  a01d0fc (about 4 minutes on 8 cores). Every row was met, those of both
  gain modes, the low-power mode and the headroom too: gain at least
  16.34 dB (ff_hot_low_supply_high_rc), noise figure at most 4.15 dB
  (ss_hot_low_rc), S11 at most -9.95 dB (ff_hot_low_supply), power-down
  current at most 0.060 uA, wake-up at most 0.47 us (ss_cold_low_rc),
  start-up current at least 1.88 mA (ff_cold_low_supply_high_rc), phase
  margin at least 64.1 deg (fs_cold_high_supply), gain step 13.39 to
  14.11 dB (least at ss_hot_low_rc, where it read 12.08 dB before the
  headroom was shared), low-gain S11 at most -10.28 dB, low-gain noise figure
  at most 13.69 dB (ff_hot_low_supply), mode change at most 0.041 us
  (ff_cold_low_supply_high_rc), vcas dip at most 81 mV (printed),
  power-down current with lg high at most 0.060 uA. VDS less VDSAT, against
  the plan's 100 mV at the crossings, is at least 118.7 mV for M3 and M4
  (ss_hot_low_rc, 0.2 mV before the headroom was shared) and 136.2 mV for M1
  and M2 (ff_hot_low_supply). With lp high: gain at least 14.94 dB
  (ff_hot_low_supply_high_rc), noise figure at most 4.75 dB
  (sf_hot_low_supply), S11 at most -9.43 dB (ff_hot_low_supply_high_rc) and
  -9.63 dB with lg high too (ss_cold_high_supply), lp edge at most 0.53 us
  (sf_hot_low_supply), wake-up at most 0.52 us, phase margin at least
  62.8 deg (ss_hot_low_rc), power-down current at most 0.086 uA, start-up
  current at least 1.12 mA and gain step 13.87 to 14.12 dB. Tfc with lp
  high reads 0.62 to 1.27 us (ss_cold_high_supply), within 6 % of its
  high-power value at every crossing.
- Gain imbalance with 200 fixed-seed mismatch samples at tt, by
  `make balance-200` on commit a01d0fc (about 3 minutes). No sample fell
  outside 1 dB. In high gain the samples spanned 0.31 to 0.68 dB at 2.4 GHz
  (mean 0.51 dB, sigma 0.067 dB, so 0.31 to 0.71 dB at 3 sigma), against 0.14
  to 1.95 dB before the bias was matched. In low gain they spanned -0.57 to
  0.49 dB (mean -0.03 dB, sigma 0.20 dB). With lp high they spanned 0.33 to
  0.93 dB (mean 0.62 dB, sigma 0.10 dB, so 0.31 to 0.93 dB at 3 sigma). The
  phase error spanned 3.8 to 4.7 deg in high gain, -3.1 to -2.0 deg in low
  gain and 5.1 to 6.8 deg with lp high, and the sensitivity to 10 fF more on
  outn 0.117 to 0.121 dB.
- The same imbalance over 30 mismatch samples at the other locked corners,
  on the extracted cells and on the schematics, by `make balance-corners` on
  commit 2b2e971 (12 minutes on 2 cores). The specification states the
  imbalance at the typical corner, and these are not rows, but they exceed
  1 dB at the slow corners. On the extracted cells, in high gain the mean
  and 3 sigma span 0.75 to 1.12 dB at ss_hot (samples up to 1.07 dB), 0.59
  to 1.02 dB at ss_cold and 0.50 to 0.80 dB at ff_hot. With lp high they
  span 0.71 to 1.27 dB at ss_hot and 0.75 to 1.47 dB at ss_cold (samples up
  to 1.39 dB), and 0.36 to 0.77 dB at ff_hot. In low gain they stay within
  -0.46 to 0.95 dB. The schematics follow within 0.04 dB in high gain
  (0.72 to 1.15 dB at ss_hot, 0.60 to 1.04 dB at ss_cold, 0.48 to 0.83 dB
  at ff_hot) and read 0.74 to 1.40 dB with lp high at ss_cold. The mean
  rises by about 0.4 dB from tt to the slow corners in every mode, so a
  trim of Cpad_n alone cannot centre all three modes at every corner
  (design notes).
- Every row that the slow corner can bind, in both gain modes and both lp
  states, over 30 fixed-seed mismatch samples at ss_hot, by
  `make mismatch-slow` from `signoff/records/mismatch_slow.toml` on commit
  a01d0fc (29 minutes on 8 cores, beside the two-tone record). Every sample
  met every row. With lp low: gain at least 16.49 dB, noise figure at most
  4.41 dB, S11 at most -10.56 dB, phase margin at least 68.4 deg, wake-up at
  most 0.53 us, tone gain from sleep at least 16.82 dB, start-up current at
  least 2.06 mA, gain step 13.66 to 14.05 dB, low-gain S11 at most
  -10.74 dB and noise figure at most 13.87 dB, mode change at most 0.033 us,
  glitch recovery at most 0.37 us. With lp high: gain at least 14.61 dB,
  noise figure at most 5.26 dB, S11 at most -8.91 dB (-8.97 dB with lg high
  too), lp edge at most 0.52 us, wake-up at most 0.58 us, Tfc at most
  1.15 us, phase margin at least 67.4 deg, start-up current at least
  1.20 mA, tone gain from sleep at least 14.95 dB and gain step 13.71 to
  14.42 dB. S11 with lp high keeps 1.26 dB to its limit nominally and 0.91 dB
  over these samples.
- Two-tone IIP3 of the extracted cells at 2.4 GHz in high gain, with lp low
  and high, by `make two-tone` on commit a01d0fc (33 minutes on 8 cores,
  beside the slow-corner record). Tones of -30 and -25 dBm read 5.87 and
  5.82 dBm at tt and 3.04 and 2.77 dBm at ss_hot with lp low, and 5.98 and
  6.00 dBm at tt and 5.08 and 5.04 dBm at ss_hot with lp high. The design
  plan expected IIP3 to fall with the overdrive in the low-power mode. It
  does not. The loads carry less current, so the outputs sit higher, and
  the output side is where the cells compress first (design notes, the
  model's output swing). We take that to be the cause but have not
  separated it; d1 and d2 sit 30 to 160 mV lower with lp high, since vcas
  follows the current.
- Linearity of the extracted cells and of the model fitted from them, at
  the four locked corners in both modes, by `make linearity` (its IIP3 and
  P1dB runs on commit a82e1a5, 27 minutes on 4 cores; its IIP2 runs on
  commit 64d5195), written to `build/linearity/linearity.txt` and drawn in
  `doc/figures/linearity.png`. The cells read IIP3 5.81 dBm at tt and
  2.70 dBm at ss_hot in high gain (two tones of -25 dBm) and 8.10 and
  7.02 dBm in low gain (-15 dBm), with P1dB -6.81 and -9.52 dBm in high gain
  and +0.32 and -1.62 dBm in low gain. The model's IIP3 is within 1 dB of the
  cells' at tt and ss_hot in both modes (+0.70, +0.38, -0.12 and -0.04 dB)
  and at every corner in high gain, but 1.13 dB low in low gain at ss_cold.
  Its P1dB is within 1.1 dB in high gain and up to 2.9 dB low in low gain.
  IIP2 from two tones of -25 dBm at 1.0 and 1.4 GHz reads +10.2 dBm at the
  sum (2.4 GHz) and +9.9 dBm at the difference (0.4 GHz) at tt, 8.6 to
  11.9 dBm and 8.3 to 11.1 dBm over 30 mismatch samples, set by M2's own
  second-order current (design notes).
- Ageing of the extracted cells in high gain at tt and ss_hot, by
  `make ageing` on commit d81067f from a fresh clone (13 minutes on 2 cores),
  written to `build/ageing/ageing.txt`. At tt the first device to fail from
  hot-carrier current loss is M4 at 36.4 % (noise figure), against the 40 %
  that "CMOS 65 nm wideband LNA reliability estimation" found critical. At
  ss_hot, where the noise figure has 0.17 dB of margin, M4 fails at 10.8 %
  and M2 at 18.8 %. A 10 kohm soft breakdown fails M2 on either path at both
  corners. The datasheet gives every case.
- Three-port S-parameters at the pins, four corners and both modes, by
  `make touchstone` on commit a82e1a5 (35 s), in `build/touchstone/`. With
  the bench's pad, choke and mixer load added back they read S11 within
  0.21 dB and gain within 0.04 dB of the ac bench.

## Using it

The project needs the sign-off command `signoff` on PATH, with ngspice, OpenVAF, Magic,
Netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed
is on the pending list. The two commands below work on a fresh machine with an
empty HOME.

```
make signoff     # every configuration in signoff/, then the pending list (about 14 minutes on 8 cores)
make test        # the pytest cases (about 30 s once the environment is set up)
```

`make test` sets up a virtual environment under `build/` with the pinned
packages of `requirements.txt` and runs the tests, which compile their own
copy of the model. `make signoff` sets up the same environment, draws both
cells into `build/layout` and compiles the model into
`build/model/dholna.osdi` (that much is `make`), then runs the sign-off. CI
(`.ci/run`) installs what is missing, then runs `make test` and
`make signoff`.

The other targets build what they need, except where the table says what to
run first. Records are runs too long for CI, and each target prints what it
runs and how long it takes.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make sim-BENCH` | one bench at tt on the extracted cells while designing, for example `make sim-noise` or `make sim-model` | seconds to 4 minutes |
| `make oppoint` | the operating point of the gain stage on the schematic at the four corners (gm1, and gm, gmbs and gds of one unit of M1 to M4), whose device probes need the schematic's instance names | under a minute |
| `make crossings` | the record of ten crossings of the specification's ranges | 3 minutes |
| `make balance-200` | the imbalance of 200 mismatch samples at tt, with lp low and high | 2 minutes |
| `make mismatch-slow` | every row that the slow corner can bind, over 30 mismatch samples at ss_hot, both lp states | MSLOW |
| `make two-tone` | two-tone IIP3 of the extracted cells at tt and ss_hot, high gain, lp low and high | 20 to 35 minutes |
| `make bias-sensitivity` | the mismatch budget of the bias current by device group, schematic | 2 minutes |
| `make linearity` | P1dB and IIP3 of the cells and the model at four corners in both modes, and IIP2 (also alone as `make iip2` and `make iip2-samples`), into `build/linearity/linearity.txt` | about 45 minutes |
| `make ageing` | hot-carrier, soft-breakdown and electromigration cases at tt and ss_hot, into `build/ageing/ageing.txt` | 14 minutes (2 cores) |
| `make touchstone` | three-port S-parameters at four corners in both modes, into `build/touchstone/` | under a minute |
| `make curves` | the datasheet's curves; run `make signoff` and `make balance-200` first | seconds |
| `make tables` | the datasheet's tables of characteristics and model parameters; run `make signoff` first | seconds |
| `make figures` | the layout PNGs, with `PYTHON_EXE` set to a Python that has KLayout's module | seconds |

dholna has no clocked logic (the enable buffer, the fast-charge timer and the
lg drivers are static CMOS), so there is no synthesis, no timing view and no
logic fault.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | `lna_core.spice` and `lna_bias.spice` (leaf cells), `dholna.spice` (top level with the well junctions, the top-level routes and the schematic's estimate of lna_core's output wiring) |
| `layout/` | one Magic script per drawn cell, run by `make layout` |
| `benches/` | one ngspice deck a bench with its post script, `environment.spice` (source, pad and bond wire, choke, peaking coils, mixer load, en and lg drivers), and the record runs (`linearity.py`, `iip2.py`, `ageing.py`, `touchstone.py`, `two_tone.py`, `bias_sensitivity.py`) |
| `measure/` | raw-file reader, RF figures, worst-case picks and the Touchstone writer |
| `model/` | the Verilog-A model `dholna.va` and its fit (`fit.py`) |
| `tests/` | pytest cases; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`dholna.toml`, and one per drawn cell), the unchanged copy of the locked limits, the pending list, `crossings/` and `records/` (run outside CI) |
| `doc/` | datasheet, design review table, design notes, the generated tables that the datasheet includes (`doc/tables.py`), and `figures/` with the PNGs and their generators |
