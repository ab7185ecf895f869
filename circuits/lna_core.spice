* lna_core: noise-cancelling balun gain stage with a low-gain mode

* one drawn unit: six 4/0.15 fingers, sources on the outer strips
* Each finger is an instance of its own, as the layout extracts it. A 24 um
* instance with nf=6 is binned by its total width in ngspice and takes the
* kit's corner threshold shift for a 24 um device, and the schematic then ran
* 11 to 28 % more drain current than the drawn cells.
.subckt unit6 d g s b
xf1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xf2 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xf3 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xf4 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xf5 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xf6 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
.ends unit6

.subckt lna_core rfin outp outn lp1 lp2 vg vcas fc lg en vdd vss

* M1, common gate: five units, body on rfin in isolated p-wells
* gm1 = 20 mS near 1.55 mA
xm1a d1 vg rfin rfin unit6
xm1b d1 vg rfin rfin unit6
xm1c d1 vg rfin rfin unit6
xm1d d1 vg rfin rfin unit6
xm1e d1 vg rfin rfin unit6

* M2, common source: ten units, twice M1, body on vss in the same wells
xm2a d2 g2 vss vss unit6
xm2b d2 g2 vss vss unit6
xm2c d2 g2 vss vss unit6
xm2d d2 g2 vss vss unit6
xm2e d2 g2 vss vss unit6
xm2f d2 g2 vss vss unit6
xm2g d2 g2 vss vss unit6
xm2h d2 g2 vss vss unit6
xm2i d2 g2 vss vss unit6
xm2j d2 g2 vss vss unit6

* cascodes M3 and M4, same unit and the same 1:2 ratio
* One unit of M3 and two of M4 stay on vcas. The others steer: on vcas_hg they
* pass their share to the load, and in low gain their dump twins (M3d, M4d) on
* vcas_lg take it to vdd instead, so each path keeps one fifth of its current.
xm3a outp vcas d1 vss unit6
xm3b outp vcas_hg d1 vss unit6
xm3c outp vcas_hg d1 vss unit6
xm3d outp vcas_hg d1 vss unit6
xm3e outp vcas_hg d1 vss unit6
xm4a outn vcas d2 vss unit6
xm4b outn vcas d2 vss unit6
xm4c outn vcas_hg d2 vss unit6
xm4d outn vcas_hg d2 vss unit6
xm4e outn vcas_hg d2 vss unit6
xm4f outn vcas_hg d2 vss unit6
xm4g outn vcas_hg d2 vss unit6
xm4h outn vcas_hg d2 vss unit6
xm4i outn vcas_hg d2 vss unit6
xm4j outn vcas_hg d2 vss unit6

* dump units, one beside each steering unit
xm3db vdd vcas_lg d1 vss unit6
xm3dc vdd vcas_lg d1 vss unit6
xm3dd vdd vcas_lg d1 vss unit6
xm3de vdd vcas_lg d1 vss unit6
xm4dc vdd vcas_lg d2 vss unit6
xm4dd vdd vcas_lg d2 vss unit6
xm4de vdd vcas_lg d2 vss unit6
xm4df vdd vcas_lg d2 vss unit6
xm4dg vdd vcas_lg d2 vss unit6
xm4dh vdd vcas_lg d2 vss unit6
xm4di vdd vcas_lg d2 vss unit6
xm4dj vdd vcas_lg d2 vss unit6

* steering drivers
* Both switched nodes are driven by inverters supplied from vcas, so the high
* level is vcas itself. vcas_hg follows lg and vcas_lg follows its complement,
* and the two switch together, so the cascode never starves d1 and d2.
xmlgb_n lg_b lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlgb_p lg_b lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmhg_n vcas_hg lg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhg_p vcas_hg lg vcas vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlo_n vcas_lg lg_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo_p vcas_lg lg_b vcas vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs of the switched nodes while en is low
* With vcas pulled to vss the driver that was high has no supply left, and its
* node would float.
xmenb_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmenb_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmoff_hg vcas_hg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_lg vcas_lg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling of the switched nodes, as for vcas
xcdhg vcas_hg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdlg vcas_lg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* loads: 600 ohm units, RL1 = 300 ohm from two, RL2 = 150 ohm from four
xrl1a lp1 outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl1b lp1 outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2a lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2b lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2c lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2d lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* padding on outn: RL2 Cout_n = RL1 Cout_p, trimmed on the extracted cell for
* balance at 2.4 GHz (0.13 dB per 10 fF there)
xcpn outn vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=11.5

* Cc, sixteen 1 pF units, 43 times M2's loaded gate at tt; bottom plate on rfin
xcca g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccb g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccc g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccd g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcce g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccf g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccg g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcch g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcci g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccj g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcck g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccl g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccm g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcco g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccp g2 rfin sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Rb near 6.5 kohm: Rb (Cc + Cgg2) stays under 0.15 us at high res and cap
xrb vg g2 vss sky130_fd_pr__res_high_po w=0.35 l=6

* fast-charge switch across Rb, two 4/0.15 fingers
xmfc1 vg fc g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmfc2 vg fc g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* decoupling of vg and vcas
xcdg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna_core
