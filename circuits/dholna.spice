* dholna: lna_core with its bias
.subckt dholna rfin outp outn lp1 lp2 en vdd vss
xcore rfin outp outn lp1 lp2 vg vcas fc vdd vss lna_core
xbias en vg vcas fc vdd vss lna_bias
.ends dholna
