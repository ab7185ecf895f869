* dholna: lna_core with its bias
.subckt dholna rfin outp outn lp1 lp2 en vdd vss
xcore rfin outp outn lp1 lp2 vg vcas fc vdd vss lna_core
xbias en vg vcas fc vdd vss lna_bias

* isolated p-well junctions to the deep n-well on vdd
* Magic extracts these wells as no device, so the junctions live here, where the
* schematic and the extracted cells both see them. Sizes are the drawn wells.
xdw1a rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xdw1b rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xdw1c rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xdw1d rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xdw1e rfin vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xdw2 vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=320
xdw4 xbias.src4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26

* estimated wire loads of the undrawn cells
* rfin carries Cc's met3 bottom plate (150 fF with fringe), the route from the
* pad (50 fF) and the wells' overlap to the deep n-well (40 fF).
cwrfin rfin vss 240f
cwg2 xcore.g2 vss 15f
cwd1 xcore.d1 vss 10f
cwd2 xcore.d2 vss 15f
cwoutp outp vss 15f
cwoutn outn vss 20f
cwlp1 lp1 vss 10f
cwlp2 lp2 vss 10f
cwvg vg vss 30f
cwvcas vcas vss 30f
cwfc fc vss 15f
cwtimer xbias.timer vss 5f
cwp1 xbias.p1 vss 20f
cwng xbias.ng vss 10f
.ends dholna
