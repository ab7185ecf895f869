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

Every figure below comes from one `signoff run signoff/dholna.toml` on the
schematic of both cells (estimated wire loads, no layout yet), at the typical
corner (tt, 1.8 V, 27 C) unless the row says otherwise. The worst corner is
given where the row holds at every corner.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Gain, least from 0.4 to 2.5 GHz | at least 11 dB | 18.34 dB | 17.00 dB (ss_hot) |
| Noise figure at 2.4 GHz | at most 4.5 dB | 3.63 dB | 4.38 dB (ss_hot) |
| S11, greatest from 0.4 to 2.5 GHz | at most -8 dB | -11.24 dB | -10.24 dB (ss_hot) |
| Input reflection, 10 MHz to 20 GHz | at most 0 dB | -0.34 dB | -0.33 dB (ss_hot) |
| Gain imbalance at 2.4 GHz, 30 mismatch samples | within 1 dB at 3 sigma | mean 0.06 dB, 3 sigma 0.38 dB | tt only |
| Phase error at 2.4 GHz, 30 mismatch samples | reported | mean 3.3 deg, 3 sigma 3.7 deg | tt only |
| Power | at most 23 mW | 9.31 mW | tt only |
| Power-down current | at most 2 uA | not a row at tt | 0.108 uA (ff_hot) |
| Wake-up to 2 % of both drain currents | at most 2 us | 0.20 us | 0.57 us (ss_cold) |
| Whole circuit from sleep, 2.4 GHz tone gain | at least 11 dB | 18.68 dB | 17.35 dB (ss_hot) |
| M1 current after a 50 us supply ramp, en high | at least 1 mA | 1.53 mA | 1.24 mA (ss_cold) |
| Model gain against transistors | within 0.5 dB | not built | |
| IIP3 at 2.4 GHz, on the model (stretch) | at least -12 dBm | not built | |

The corners are those of the specification: tt; ss_cold (ss, 1.62 V, 0 C, high
resistors and capacitors); ss_hot (the same at 70 C); ff_hot (ff, 1.98 V, 70 C,
low resistors and capacitors). Everything not built or not met yet is listed in
`signoff/pending`, which CI prints.

## Using it

The project needs the sign-off command `signoff` on PATH, with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
signoff run signoff/dholna.toml     # the sign-off, every bench at every corner
make test                           # the measurement code's tests (pytest)
```

`make sim-BENCH` runs one bench at the typical corner while designing, for
example `make sim-noise`. `make oppoint` prints the operating point of the
gain stage at the four corners (gm1, and gm, gmbs and gds of one unit of M1 to
M4). Its device probes need the schematic's instance names, and no row uses
it, so the sign-off does not run it. Python packages are pinned in
`requirements.txt`. CI (`.ci/run`) installs them, runs the tests and the
sign-off of every configuration in `signoff/`, and prints the pending list.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | `lna_core.spice` and `lna_bias.spice` (leaf cells), `dholna.spice` (top level) |
| `benches/` | one ngspice deck a bench with its post script, and `environment.spice` (source, pad and bond wire, choke, peaking coils, mixer load, en driver) |
| `measure/` | raw-file reader and RF figures |
| `tests/` | pytest cases; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `signoff/` | the configuration, the unchanged copy of the locked limits, and the pending list |
| `doc/` | design review table and design notes |
