* two-pole loop of known phase margin, broken between drive and gate
* gm1 R1 gm2 R2 = 1000, with poles at 1 kHz (R1 C1) and 1 MHz (R2 C2). g1
* inverts and g2 does not, so the loop is negative feedback once drive meets gate.
.subckt two_pole_loop drive gate
g1 first 0 gate 0 1m
r1 first 0 10k
c1 first 0 15.9155n
g2 0 drive first 0 10m
r2 drive 0 10k
c2 drive 0 15.9155p
.ends two_pole_loop

* load on the gate side of the break, equal to R2 and C2
.subckt gate_load gate
rload gate 0 10k
cload gate 0 15.9155p
.ends gate_load
