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
while the noise figure rises by about 0.4 to 0.7 dB.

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
on commit a82e1a5. The cells are those of commit e197b55 (nothing in
`circuits/` or `layout/` has changed since), and every transistor row reads
the same as it did there. Both cells are drawn by their Magic scripts, pass DRC and
LVS, and are extracted with capacitance. Every bench simulates the extracted
netlists, and the model is fitted from them at each corner. The margin is the
distance from the limit to the worst figure. Rows marked "own" are the
project's own, with the limits of the design plan, and gate CI like the
specification's.

| Row | Limit | tt | Worst | Margin |
|---|---|---|---|---|
| Gain, least from 0.4 to 2.5 GHz | at least 11 dB | 17.93 dB | 16.64 dB (ss_hot) | 5.64 dB |
| Noise figure at 2.4 GHz | at most 4.5 dB | 3.70 dB | 4.33 dB (ss_hot) | 0.17 dB |
| S11, greatest from 0.4 to 2.5 GHz | at most -8 dB | -10.56 dB | -9.98 dB (ff_hot) | 1.98 dB |
| Input reflection, 10 MHz to 20 GHz | at most 0 dB | -0.34 dB | -0.33 dB (ss_hot) | 0.33 dB |
| Phase margin of the bias loop | at least 45 deg | 66.9 deg | 65.3 deg (ff_hot) | 20.3 deg |
| Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples | within 1 dB | 0.33 to 0.68 dB | tt only | 0.32 dB |
| Phase error at 2.4 GHz, same samples | reported | 3.9 to 4.9 deg | tt only | |
| Power | at most 23 mW | 15.86 mW | tt only | 7.14 mW (0.14 mW to the plan's 16 mW budget) |
| Power-down current | at most 2 uA | ff_hot only | 0.112 uA (ff_hot) | 1.89 uA |
| Wake-up to 2 % of both drain currents | at most 2 us | 0.25 us | 0.67 us (ss_cold) | 1.33 us |
| Whole circuit from sleep, 2.4 GHz tone gain | at least 11 dB | 18.25 dB | 16.96 dB (ss_hot) | 5.96 dB |
| M1 current after a 50 us supply ramp, en high | at least 1 mA | 2.44 mA | 1.93 mA (ss_cold) | 0.93 mA |
| Model gain less transistor gain at 2.4 GHz | within 0.5 dB | 0.101 dB | 0.148 dB (ff_hot) | 0.352 dB |
| IIP3 at 2.4 GHz, two tones on the model (stretch) | at least -12 dBm | 6.52 dBm | 3.08 dBm (ss_hot) | 15.1 dB |
| Model gain less transistor gain at 2.4 GHz in low gain (own) | within 0.5 dB | 0.172 dB | 0.300 dB (ff_hot) | 0.200 dB |
| Model IIP3 at 2.4 GHz in low gain (reported) | | 8.24 dBm | 6.43 dBm (ss_cold) | |
| Model S11, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.51 dB | -9.98 dB (ff_hot) | 1.98 dB |
| Model bias time constant (own) | at most 0.511 us | 0.063 us | 0.172 us (ss_cold) | 0.339 us |
| Gain step at 2.4 GHz, high gain less low gain (own) | 12 to 16 dB | 14.00 dB | 13.79 dB (ff_hot), 14.01 dB (ss_cold) | 1.79 dB |
| Gain at 2.4 GHz in low gain (reported) | | 4.31 dB | 3.17 dB (ss_hot) | |
| S11 in low gain, greatest from 0.4 to 2.5 GHz (own) | at most -8 dB | -10.83 dB | -10.49 dB (ff_hot) | 2.49 dB |
| Noise figure at 2.4 GHz in low gain (own) | at most 15 dB | 12.87 dB | 13.72 dB (ss_hot) | 1.28 dB |
| Gain imbalance in low gain, mean and 3 sigma of 30 samples (own) | within 1 dB | -0.56 to 0.54 dB | tt only | 0.44 dB |
| Phase error in low gain, same samples (reported) | | -3.0 to -1.9 deg | tt only | |
| Mode change, lg edge until both drain currents are within 2 %, either edge (own) | at most 0.5 us | 0.028 us | 0.045 us (ss_cold) | 0.455 us |
| Wake-up in low gain, en edge with lg high (own) | at most 2 us | 0.24 us | 0.67 us (ss_cold) | 1.33 us |
| Power-down current with lg high (own) | at most 2 uA | ff_hot only | 0.112 uA (ff_hot) | 1.89 uA |
| Noise figure at 2.4 GHz in high gain with the dump units (own) | at most 4.35 dB | ss_hot only | 4.33 dB (ss_hot) | 0.02 dB |
| Recovery from a 3 ns low pulse on en (own) | at most 2 us | 0.14 us | 0.50 us (ss_cold) | 1.50 us |
| Drain currents, schematic against extracted cells at the operating point (own) | within 1 % | 0.000 % | 0.010 % (ss_cold) | 0.99 % |
| Move of either drain current in 200 ns of transient from the operating point (own) | at most 0.2 % | 0.000 % | 0.000 % (ss_hot) | 0.2 % |
| Noise figure at 2.4 GHz, every one of 30 mismatch samples (own) | at most 4.5 dB | ss_hot only | 4.25 to 4.44 dB (ss_hot) | 0.06 dB |
| Gain step at 2.4 GHz, every one of 30 mismatch samples (own) | 12 to 16 dB | ss_hot only | 13.61 to 14.15 dB (ss_hot) | 1.61 dB |
| gm1, sigma over mean of 30 mismatch samples (own) | at most 3.5 % | 2.32 % | tt only | 1.18 % |
| VDS less VDSAT of M3 and M4, high gain (own) | at least 200 mV | 446 mV | 245 mV (ss_hot) | 45 mV |
| VDS less VDSAT of M1 and M2, high gain (own) | at least 150 mV | 251 mV | 159 mV (ff_hot) | 9 mV |
| vcas dip at an lg edge (printed, the plan aims at 100 mV) | | 66 mV | 68 mV (ff_hot) | |

The corners are those of the specification: tt; ss_cold (ss, 1.62 V, 0 C,
high resistors and capacitors); ss_hot (the same at 70 C); ff_hot (ff,
1.98 V, 70 C, low resistors and capacitors). The model rows of our own carry
limits of the specification over to the fitted model: the model gain limit
to its low-gain gain, the input match limit to its S11, and the wake-up
limit to its bias time constant (2 us over ln 50). The
high-gain noise figure at ss_hot has 0.17 dB of margin to the specification
and 0.02 dB to the 4.35 dB that the plan keeps with the dump units in place.
Over 30 local-mismatch samples at ss_hot it stays within 4.25 to 4.44 dB. The
headroom rows read VDSAT from the schematic's device probes and VDS both from
the extracted cells' node voltages and from the schematic, and keep the
lesser. The power at tt is 15.86 mW against the plan's 16 mW budget. Every
row is met, and `signoff/pending`, which CI prints, holds no row.

The schematic is written finger by finger as the layout extracts it, so its
drain currents equal the extracted cells' (the schematic_match row). The
schematic figures of the first cut, before the cells were drawn, no longer
describe the circuit and are left to the history of the design notes.

The datasheet (`doc/datasheet.rst`) gives every row in both modes with its
minimum, typical and maximum and the corner of each, the pins and operating
conditions, the main curves, the Verilog-A model of both modes with its
fitted parameters, and the linearity, ageing and Touchstone records with the
commands that made them.

Each drawn cell also has a configuration of its own, which runs DRC, LVS,
extraction and one row on that cell alone at tt, ss_hot or ss_cold, and
ff_hot (`make signoff` on commit a82e1a5):

| Configuration | Row | Limit | Extracted |
|---|---|---|---|
| `signoff/lna_core.toml` | Gain of the gain stage alone at 2.4 GHz, bias held by the bench | at least 11 dB | 18.20 dB at tt, 16.71 dB at ss_hot |
| `signoff/lna_bias.toml` | en edge until vg stays within 2 % of its final value | at most 1 us | 0.075 us at tt, 0.120 us at ss_cold |

## Layout

| Cell | Drawn area (bounding box) |
|---|---|
| lna_core | 31,217 um2 |
| lna_bias | 28,863 um2 |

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

lna_bias is one row of kit devices over a channel of met3 tracks, with the
MIMs of the bias loop and of the timer over the left end of the row. The
beta multiplier's pair is a row of isolated p-wells under one deep n-well, one
unit to a well in common-centroid order (D B B A B B B B A B B B B A B B B B
A B B D), where A is one finger of mn1 on vss, B four fingers of mn4 on src4
and D a dummy on vss. The PMOS diodes and their copies alternate in one row
with dummies at both ends, each unit with its source resistor beside it. The
PNGs are drawn from the GDS by `make figures`.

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
  e197b55 (about 2.5 minutes on 8 cores). Every row was met, those of the
  low-gain mode and the headroom too: gain at least 16.35 dB
  (ff_hot_low_supply_high_rc), noise figure at most 4.15 dB (ss_hot_low_rc),
  S11 at most -9.94 dB (ff_hot_low_supply), power-down current at most
  0.060 uA, wake-up at most 0.47 us (ss_cold_low_rc), start-up current at
  least 1.89 mA (ff_cold_low_supply_high_rc), phase margin at least 63.8 deg
  (fs_cold_high_supply), gain step 13.37 to 14.11 dB (least at
  ss_hot_low_rc, where it read 12.08 dB before the headroom was shared),
  low-gain S11 at most -10.28 dB, low-gain noise figure at most 13.69 dB
  (ff_hot_low_supply), mode change at most 0.041 us
  (ff_cold_low_supply_high_rc), vcas dip at most 81 mV (printed),
  power-down current with lg high at most 0.060 uA. VDS less VDSAT, against
  the plan's 100 mV at the crossings, is at least 113.7 mV for M3 and M4
  (ss_hot_low_rc, 0.2 mV before) and 135.8 mV for M1 and M2
  (ff_hot_low_supply). d1 moves by 2 mV and d2 by 6 mV between ss_hot and
  ss_hot_low_rc.
- Gain imbalance with 200 fixed-seed mismatch samples at tt, by
  `make balance-200` on commit e197b55 (about 2 minutes). No sample fell
  outside 1 dB. In high gain the samples spanned 0.32 to 0.67 dB at 2.4 GHz
  (mean 0.50 dB, sigma 0.066 dB, so 0.30 to 0.69 dB at 3 sigma), against 0.14
  to 1.95 dB before the bias was matched. In low gain they spanned -0.66 to
  0.49 dB (mean -0.04 dB, sigma 0.20 dB). The phase error spanned 3.9 to
  4.8 deg in high gain and -3.1 to -2.0 deg in low gain, and the sensitivity
  to 10 fF more on outn 0.116 to 0.121 dB.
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
make signoff     # every configuration in signoff/, then the pending list (about 7 minutes on 8 cores)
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
| `make balance-200` | the imbalance of 200 mismatch samples at tt | 2 minutes |
| `make two-tone` | two-tone IIP3 of the extracted cells at tt and ss_hot, high gain | 10 minutes |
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
| `circuits/` | `lna_core.spice` and `lna_bias.spice` (leaf cells), `dholna.spice` (top level with the well junctions and top-level routes) |
| `layout/` | one Magic script per drawn cell, run by `make layout` |
| `benches/` | one ngspice deck a bench with its post script, `environment.spice` (source, pad and bond wire, choke, peaking coils, mixer load, en and lg drivers), and the record runs (`linearity.py`, `iip2.py`, `ageing.py`, `touchstone.py`, `two_tone.py`, `bias_sensitivity.py`) |
| `measure/` | raw-file reader, RF figures, worst-case picks and the Touchstone writer |
| `model/` | the Verilog-A model `dholna.va` and its fit (`fit.py`) |
| `tests/` | pytest cases; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`dholna.toml`, and one per drawn cell), the unchanged copy of the locked limits, the pending list, `crossings/` and `records/` (run outside CI) |
| `doc/` | datasheet, design review table, design notes, the generated tables that the datasheet includes (`doc/tables.py`), and `figures/` with the PNGs and their generators |
