* lna_core: noise-cancelling balun gain stage

.subckt lna_core rfin outp outn lp1 lp2 vg vcas fc vdd vss

* M1, common gate: five units, body on rfin in isolated p-wells
* unit: six 4 um fingers at 0.15 um, sources outside, perimeters with the gate edge
* gm1 = 20 mS near 1.55 mA
xm1a d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1b d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1c d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1d d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1e d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9

* M2, common source: ten units, twice M1, body on vss in the same wells
xm2a d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2b d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2c d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2d d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2e d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2f d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2g d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2h d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2i d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm2j d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9

* cascodes M3 and M4, same unit and the same 1:2 ratio
xm3a outp vcas d1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm3b outp vcas d1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm3c outp vcas d1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm3d outp vcas d1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm3e outp vcas d1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4a outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4b outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4c outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4d outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4e outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4f outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4g outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4h outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4i outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm4j outn vcas d2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9

* loads: 600 ohm units, RL1 = 300 ohm from two, RL2 = 150 ohm from four
xrl1a lp1 outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl1b lp1 outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2a lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2b lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2c lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrl2d lp2 outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* padding on outn: RL2 Cout_n = RL1 Cout_p, trimmed on the extracted cell for
* balance at 2.4 GHz (0.13 dB per 10 fF there)
xcpn outn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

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

* fast-charge switch across Rb
xmfc vg fc g2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.72 as=2.32 pd=8.86 ps=17.2

* decoupling of vg and vcas
xcdg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna_core
