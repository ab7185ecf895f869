# dholna

dholna is a power-gated, noise-cancelling balun LNA on SKY130 for the 402 MHz to
2.5 GHz receiver of a wearable patch chip. It takes a single-ended 50 ohm antenna
input and gives a balanced pair to a passive I/Q mixer. A common-gate stage (M1)
matches the input at gm1 = 1/Rs = 20 mS and drives outp. A common-source stage
(M2, twice M1) driven from the same input node gives the antiphase output on outn
and cancels M1's channel noise at the differential output, because
RL1 = Rs gm2 RL2. A constant-gm bias holds gm1 over the corners, draws about
0.1 uA with en low, and brings both drain currents back within 2 % in well
under 2 us.

```
                vdd                                   vdd
                 |                                     |
           L1 16 nH (bench)                      L2 8 nH (bench)
                 | lp1                                 | lp2
           RL1 300 ohm                           RL2 150 ohm
                 +------ outp --- mixer               +------ outn --- mixer, Cpad_n
       vcas ---| M3 (5 units)               vcas ---| M4 (10 units)
                 |                                     |
         vg ---| M1, CG, 5 units, body on rfin  +---| M2, CS, 10 units
                 |                              |      |
 Rs -- pad/bond -- rfin ------------ Cc 16 pF --+     vss
    |                                           |
  choke (bench)                     vg --- Rb --+  fast-charge switch across Rb (fc)
    |
   vss                    en --> lna_bias --> vg, vcas, fc
```

## Results

The table gives each row on the schematic and on the extracted cells, at the
typical corner (tt, 1.8 V, 27 C) and at the worst of the four locked corners.
The margin is the distance from the limit to the worst extracted figure.

- Schematic: `signoff run signoff/dholna.toml` on commit 9b744a7, before the
  cells were drawn. The schematic then carried estimated wire loads (240 fF on
  rfin, 15 and 20 fF on outp and outn).
- Extracted: `make signoff` on commit 53f6f7d for the transistor rows, and on
  commit a044603 for the model rows (the transistor rows read the same there).
  Both cells are drawn by their Magic scripts, pass DRC and LVS, and are
  extracted with capacitance. Every bench simulates the extracted netlists,
  and the model is fitted from them at each corner.

| Row | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Margin |
|---|---|---|---|---|---|---|
| Gain, least from 0.4 to 2.5 GHz | at least 11 dB | 19.14 dB | 17.80 dB (ss_hot) | 18.39 dB | 17.07 dB (ss_hot) | 6.07 dB |
| Noise figure at 2.4 GHz | at most 4.5 dB | 3.59 dB | 4.19 dB (ss_hot) | 3.61 dB | 4.25 dB (ss_hot) | 0.25 dB |
| S11, greatest from 0.4 to 2.5 GHz | at most -8 dB | -10.77 dB | -10.42 dB (ff_hot) | -10.82 dB | -10.33 dB (ff_hot) | 2.33 dB |
| Input reflection, 10 MHz to 20 GHz | at most 0 dB | -0.34 dB | -0.33 dB (ss_hot) | -0.34 dB | -0.33 dB (ss_cold) | 0.33 dB |
| Phase margin of the bias loop | at least 45 deg | 77.2 deg | 74.6 deg (ff_hot) | 74.7 deg | 71.8 deg (ff_hot) | 26.8 deg |
| Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 mismatch samples | within 1 dB | -0.13 to 0.20 dB | tt only | -0.23 to 0.27 dB | tt only | 0.73 dB |
| Phase error at 2.4 GHz, same samples | reported | 1.4 to 2.9 deg | tt only | 1.0 to 3.1 deg | tt only | |
| Power | at most 23 mW | 13.21 mW | tt only | 13.65 mW | tt only | 9.35 mW |
| Power-down current | at most 2 uA | ff_hot only | 0.078 uA (ff_hot) | ff_hot only | 0.078 uA (ff_hot) | 1.92 uA |
| Wake-up to 2 % of both drain currents | at most 2 us | 0.16 us | 0.62 us (ss_cold) | 0.18 us | 0.73 us (ss_cold) | 1.27 us |
| Whole circuit from sleep, 2.4 GHz tone gain | at least 11 dB | 19.45 dB | 18.14 dB (ss_hot) | 18.73 dB | 17.43 dB (ss_hot) | 6.43 dB |
| M1 current after a 50 us supply ramp, en high | at least 1 mA | 2.17 mA | 1.71 mA (ss_cold) | 2.17 mA | 1.62 mA (ss_cold) | 0.62 mA |
| Model gain less transistor gain at 2.4 GHz | within 0.5 dB | not run | | 0.081 dB | 0.124 dB (ff_hot) | 0.376 dB |
| IIP3 at 2.4 GHz, two tones on the model (stretch) | at least -12 dBm | not run | | 8.49 dBm | 4.26 dBm (ss_hot) | 16.3 dB |
| Model S11, greatest from 0.4 to 2.5 GHz (own row) | at most -8 dB | not run | | -10.76 dB | -10.33 dB (ff_hot) | 2.33 dB |
| Model bias time constant (own row) | at most 0.511 us | not run | | 0.046 us | 0.187 us (ss_cold) | 0.324 us |

The noise figure at ss_hot has 0.25 dB of margin on the extracted cells
(4.2455 dB against 4.5 dB). The corners are those of the specification: tt;
ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors); ss_hot (the same at
70 C); ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors). The two model
rows marked as our own carry limits of the specification over to the fitted
model: the input match limit to its S11, and the wake-up limit to its bias
time constant (2 us over ln 50). Every row is met, and `signoff/pending`,
which CI prints, holds no row.

The datasheet (`doc/datasheet.rst`) gives every row with its minimum,
typical and maximum, the pins and operating conditions, the main curves, the
Verilog-A model with its fitted parameters, and the linearity record. The
model's IIP3 reads about 2.4 dB higher than a two-tone run on the extracted
cells at tt (8.49 against 6.13 dBm), and its compression at high level is too
soft. The datasheet and the design notes say why.

Each drawn cell also has a configuration of its own, which runs DRC, LVS,
extraction and one row on that cell alone at tt, ss_hot or ss_cold, and
ff_hot (`signoff run signoff/lna_core.toml` on commit 69777de, and `make
signoff` on commit 53f6f7d for lna_bias):

| Configuration | Row | Limit | Extracted |
|---|---|---|---|
| `signoff/lna_core.toml` | Gain of the gain stage alone at 2.4 GHz, bias held by the bench | at least 11 dB | 18.82 dB at tt, 17.35 dB at ss_hot |
| `signoff/lna_bias.toml` | en edge until vg stays within 2 % of its final value | at most 1 us | 0.054 us at tt, 0.087 us at ss_cold |

## Layout

| Cell | Drawn area (bounding box) |
|---|---|
| lna_core | 17,012 um2 |
| lna_bias | 13,577 um2 |

![lna_core](doc/figures/lna_core_layout.png)

lna_core holds two rows of unit devices, 4/0.15 um fingers in six-finger
units. Row A interleaves M1 and M2 1:2 with dummies at both ends, each unit in
its own p-well over one deep n-well, with M1's wells tied to rfin and M2's and
the dummies' to vss. Row B holds the cascodes M3 and M4 in the same order. The
loads RL1 and RL2 are one interdigitated array of res_high_po units with
dummies above the rows, with the decoupling of vg and vcas and the padding
capacitor on outn above them. Cc is an array of sixteen 1 pF MIM units below
the rows, with its bottom plate on rfin.

![lna_bias](doc/figures/lna_bias_layout.png)

lna_bias is one row of kit devices over a channel of met3 tracks, with the
MIMs of the bias loop and of the timer over the left end of the row. The
PNGs are drawn from the GDS by `make figures`.

The p-well to deep n-well junctions of the isolated wells are not extracted as
devices by Magic. They are carried in the undrawn top level
(`circuits/dholna.spice`) with the kit's junction model, sized from the drawn
wells, so the schematic and the extracted runs both see them.

## Records outside CI

These runs take longer than CI should, or use corners of their own. Each was
made once on the extracted cells, on the commit that its entry names.

- Crossings of the specification's ranges that the locked corners do not
  name (slow and cold with low resistors, fast and hot at low supply, fast
  devices with high resistors and capacitors, and others), ten corners in all,
  by `make crossings` from `signoff/crossings/crossings.toml` on commit
  53f6f7d. Every row was
  met: gain at least 16.80 dB (ff_hot_low_supply_high_rc), noise figure at
  most 4.06 dB (ss_hot_low_rc), S11 at most -10.32 dB (ff_hot_low_supply),
  power-down current at most 0.040 uA, wake-up at most 0.50 us
  (ss_cold_low_rc), start-up current at least 1.64 mA
  (ff_cold_low_supply_high_rc), phase margin at least 71.6 deg
  (ff_cold_high_supply).
- Linearity of the model at tt, by `make linearity` on commit a044603
  (single-tone compression and two-tone IM3 against input level, with two
  points on the extracted cells for comparison). The model reads IIP3
  8.50 dBm and input P1dB -0.60 dBm. The transistors read 6.13 dBm from two
  tones of -25 dBm and are 4.7 dB compressed at -0.6 dBm, so the model's
  high-level figures are not for design. The record is written to
  `build/linearity/linearity.txt` and drawn in `doc/figures/linearity.png`.
- Gain imbalance with 200 fixed-seed mismatch samples at tt, by
  `make balance-200` on commit 53f6f7d. No sample failed. The samples spanned -0.19 to 0.23 dB
  (mean 0.013 dB, sigma 0.080 dB, so -0.23 to 0.25 dB at 3 sigma) at 2.4 GHz
  and -0.28 to 0.20 dB at 0.4 GHz. The phase error spanned 1.4 to 3.0 deg,
  and the sensitivity to 10 fF more on outn 0.117 to 0.129 dB.

## Using it

The project needs the sign-off command `signoff` on PATH, with ngspice, OpenVAF, Magic,
Netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed
is on the pending list. Both commands below set up what they need on a fresh
machine: a virtual environment under `build/` with the pinned packages of
`requirements.txt`, and the GDS of both cells under `build/layout`.

```
make signoff     # the sign-off of every configuration in signoff/, then the pending list
make test        # the measurement code's tests (pytest)
```

`make` builds the venv, both layouts and the compiled model
(`build/model/dholna.osdi`, by OpenVAF). `make sim-BENCH` runs one bench at
the typical corner while designing, for example `make sim-noise` or
`make sim-model`. `make oppoint` prints the operating point of the
gain stage at the four corners (gm1, and gm, gmbs and gds of one unit of M1 to
M4). Its device probes need the schematic's instance names, and no row uses
it, so the sign-off does not run it. CI (`.ci/run`) installs what is missing,
then runs `make test` and `make signoff`.

dholna has no clocked logic (the enable buffer and the fast-charge timer are
transistors inside lna_bias), so there is no synthesis, no timing view and no
logic fault. `make curves` draws the datasheet's curves from the last
`make signoff` run and the 200-sample record, and `make figures` the layout
PNGs.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | `lna_core.spice` and `lna_bias.spice` (leaf cells), `dholna.spice` (top level with the well junctions and top-level routes) |
| `layout/` | one Magic script per drawn cell, run by `make layout` |
| `benches/` | one ngspice deck a bench with its post script, and `environment.spice` (source, pad and bond wire, choke, peaking coils, mixer load, en driver) |
| `measure/` | raw-file reader and RF figures |
| `model/` | the Verilog-A model `dholna.va`, its fit (`fit.py`) and the linearity sweep (`linearity.py`) |
| `tests/` | pytest cases; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `signoff/` | the configurations (`dholna.toml`, and one per drawn cell), the unchanged copy of the locked limits, the pending list, and `crossings/` (run outside CI) |
| `doc/` | datasheet, design review table, design notes, and `figures/` with the PNGs and their generators |
