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
* Each switched node has a transmission gate from vcas and a pull-down. The
* NMOS half (gate at vdd when on) charges the gate bus most of the way, since
* with vcas near 1.2 V a 4/0.15 pfet has only 0.05 to 0.2 V of overdrive. The
* PMOS half, in an n-well of its own on vcas to lose the body effect, finishes
* the bus and holds it on vcas at RF, because the bus has no MIM of its own.
xmlgb_n lg_b lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlgb_p lg_b lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmlgf_n lg_buf lg_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlgf_p lg_buf lg_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vcas_hg, on vcas while lg is low
* NMOS 2 x 4/0.15: bus up within a threshold of vcas in about 2 ns
* PMOS 36 x 4/0.15: its on-resistance is the bus's RF ground. With 12 fingers
* the outputs' balance moved apart by 1.2 dB between the modes (0.4 dB with the
* old 1.8 pF on each bus), and with 4 S11 at ff_hot rose 0.4 dB.
* pull-down 0.42/1: slow, so that the bus that falls stays up until the
* other has charged. At 1/0.15 both buses crossed near 0.9 V and d1 fell to
* 0.13 V for a nanosecond (ss_cold, d1 at 0.31 V).
xmhg_tn1 vcas_hg lg_b vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmhg_tn2 vcas_hg lg_b vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmhg_tp01 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmhg_tp02 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp03 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp04 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp05 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp06 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp07 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp08 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp09 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp10 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp11 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp12 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp13 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp14 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp15 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp16 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp17 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp18 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp19 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp20 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp21 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp22 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp23 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp24 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp25 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp26 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp27 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp28 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp29 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp30 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp31 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp32 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp33 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp34 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp35 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmhg_tp36 vcas_hg lg_buf vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmhg_pd vcas_hg lg_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vcas_lg, the same on the complement
xmlg_tn1 vcas_lg lg_buf vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmlg_tn2 vcas_lg lg_buf vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmlg_tp01 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmlg_tp02 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp03 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp04 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp05 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp06 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp07 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp08 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp09 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp10 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp11 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp12 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp13 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp14 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp15 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp16 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp17 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp18 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp19 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp20 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp21 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp22 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp23 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp24 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp25 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp26 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp27 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp28 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp29 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp30 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp31 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp32 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp33 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp34 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp35 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmlg_tp36 vcas_lg lg_b vcas vcas sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmlg_pd vcas_lg lg_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-downs of the switched nodes while en is low
* With vcas pulled to vss the gates have no supply left, and the nodes would
* float.
xmenb_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmenb_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmoff_hg vcas_hg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_lg vcas_lg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* vcas, three 30 x 40 units (the area of four 30 x 30, about 7.2 pF)
* Each lg edge charges the gates of twelve units from vcas. With one 30 x 30
* unit the dip was 140 to 230 mV, with three 55 to 95 mV, with four at most
* 65 mV. The switched nodes carry no MIM because every charge put there comes
* out of vcas at the edge: 15 x 15 um on each still dipped vcas by 130 to 160 mV.
* Three taller units keep the drawn row of four MIMs.
xcdca vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xcdcb vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xcdcc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=40

.ends lna_core
