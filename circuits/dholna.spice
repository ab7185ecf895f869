* dholna: lna_core with its bias
.subckt dholna rfin outp outn lp1 lp2 en vdd vss
xcore rfin outp outn lp1 lp2 vg vcas fc vdd vss lna_core
xbias en vg vcas fc vdd vss lna_bias

* isolated p-well junctions to the deep n-well on vdd
* Magic extracts these wells as no device, so the junctions live here, where the
* schematic and the extracted cells both see them. Sizes are the drawn wells.
* The extracted cells also carry Magic's linear overlap of the wells (0.12 fF/um2),
* which counts them about 30 % high there.
xdw1a rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30.4 perim=22.3
xdw1b rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30.4 perim=22.3
xdw1c rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30.4 perim=22.3
xdw1d rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30.4 perim=22.3
xdw1e rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=30.4 perim=22.3
xdw2 vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=364.4 perim=267.1
xdw4 xbias.src4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=97.3 perim=40.9

* estimated wire loads of the top-level routes
cwrfin rfin vss 50f
cwvg vg vss 30f
cwvcas vcas vss 30f
cwfc fc vss 15f
.ends dholna
