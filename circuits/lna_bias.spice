* lna_bias: constant-gm bias, cascode bias and fast-charge timer

* PMOS mirror device: eight 8/0.35 fingers, sources on the outer strips
* Each finger is an instance of its own, as in lna_core, so that the schematic
* takes the model bin and corner shift of the drawn fingers.
.subckt pmos_mirror d g s b
xf1 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xf2 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf3 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf4 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf5 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf6 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf7 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xf8 d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
.ends pmos_mirror

.subckt lna_bias en lp vg vcas fc vdd vss

* enable buffer
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuf_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-power select buffer
xmlp_n lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp_p lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, K = 16 in the core's 4 um finger
* Both drains sit on matched PMOS diodes rather than one on its own gate, so the
* pair sees the same VDS and its DIBL cancels. A plain diode-connected pair moved
* gm1 from 12 to 18 mS between 1.62 and 1.98 V at tt.
* mn1 is four units of one finger at the old unit current. mn4 is sixteen units
* of four fingers, so K = 16 and about 1.5 times the old voltage sits across RB
* at the same current, which shrinks the pair's share of the offset without more
* power. With K = 4 the pair and the replica each held about 45 % of the spread
* of I1, and gm1 read 3.6 to 4.3 % at one sigma over 30 samples at tt.
* Every unit is drawn in an isolated p-well of its own (mn1's on vss, mn4's on
* src4), because a finger of mn1 in a well on src4 would be forward biased.
xmn1_a p1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_b p1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_c p1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_d p1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4_a1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_a2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_a3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_a4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_b1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_b2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_b3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_b4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_c1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_c2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_c3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_c4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_d1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_d2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_d3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_d4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_e1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_e2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_e3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_e4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_f1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_f2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_f3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_f4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_g1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_g2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_g3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_g4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_h1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_h2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_h3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_h4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_i1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_i2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_i3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_i4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_j1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_j2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_j3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_j4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_k1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_k2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_k3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_k4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_l1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_l2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_l3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_l4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_m1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_m2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_m3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_m4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_n1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_n2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_n3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_n4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_o1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_o2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_o3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_o4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_p1 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn4_p2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_p3 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn4_p4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* RB, eight pairs of 2.85/15.7 fingers in series, in parallel: four fingers'
* worth, for gm1 near 21 mS at ss_hot, where the noise figure binds. One finger
* of the old RB's width keeps the head and body shares of the old resistor, so
* gm1 follows the resistor corners as before.
* Three of the pairs return through the low-power switch, so with lp high RB is
* 8/5 = 1.6 times longer. Pairs rather than single fingers give that ratio with
* the same finger and the high-power RB unchanged.
xrb_a1 src4 rb_a vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_a2 rb_a vss vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_b1 src4 rb_b vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_b2 rb_b vss vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_c1 src4 rb_c vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_c2 rb_c vss vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_d1 src4 rb_d vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_d2 rb_d vss vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_e1 src4 rb_e vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_e2 rb_e vss vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_f1 src4 rb_f vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_f2 rb_f rb_switch vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_g1 src4 rb_g vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_g2 rb_g rb_switch vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_h1 src4 rb_h vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xrb_h2 rb_h rb_switch vss sky130_fd_pr__res_high_po w=2.85 l=15.7

* low-power switch, 24 fingers of 4/0.15 with the gate at vdd in high power
* It carries 3/8 of RB's current, so its on-resistance adds about 3/8 of its
* share of the switched pairs to RB. Eight fingers (about 70 ohm against the
* pairs' 3.6 kohm) lowered gm1 by 0.5 %, which the noise figure at ss_hot
* cannot spare; 24 fingers leave about a third of that.
xmrs_a rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmrs_b rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_c rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_d rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_e rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_f rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_g rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_h rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_i rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_j rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_k rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_l rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_m rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_n rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_o rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_p rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_q rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_r rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_s rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_t rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_u rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_v rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_w rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmrs_x rb_switch lp_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* PMOS diodes, four 64/0.35 units each for the pair's four unit currents
* The gate length stays short because the PMOS threshold rises with length, and
* 1 um devices left the four-unit device under 0.2 V of VDS at 1.62 V. Eight
* fingers keep VSG near 1 V.
* Every unit that hangs from p1 or p4 has its source on its own res_high_po of
* about 150 mV, drawn beside it, so that a copy's threshold offset moves its
* current about 2.5 times less. A copy without the resistor would carry several
* times the unit current, so the replica, vcas and timer copies are degenerated
* as well.
xmp1_a p1 p1 sp1_a vdd pmos_mirror
xmp1_b p1 p1 sp1_b vdd pmos_mirror
xmp1_c p1 p1 sp1_c vdd pmos_mirror
xmp1_d p1 p1 sp1_d vdd pmos_mirror
xmp4_a p4 p4 sp4_a vdd pmos_mirror
xmp4_b p4 p4 sp4_b vdd pmos_mirror
xmp4_c p4 p4 sp4_c vdd pmos_mirror
xmp4_d p4 p4 sp4_d vdd pmos_mirror
xrp1_a vdd sp1_a vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp1_b vdd sp1_b vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp1_c vdd sp1_c vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp1_d vdd sp1_d vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp4_a vdd sp4_a vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp4_b vdd sp4_b vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp4_c vdd sp4_c vss sky130_fd_pr__res_high_po w=2.85 l=14
xrp4_d vdd sp4_d vss sky130_fd_pr__res_high_po w=2.85 l=14

* current comparison on ng
* ng is charged by a copy of the four-unit current and discharged by a copy of
* the unit current, so the loop settles where the two are equal. Every copy has
* its drain near 0.8 V, so the PMOS output conductance cancels as well.
* The copies carry one unit current each, a quarter of their diode's.
* The nm mirror is 32/2 in eight fingers because its offset moves the balance
* point one for one. At 4/0.15 it spread gm1 by 20 % (one sigma) over mismatch,
* and at 16/1 it still held a fifth of the variance of the old pair.
xmp4s ng p4 sp4s vdd pmos_mirror
xrp4s vdd sp4s vss sky130_fd_pr__res_high_po w=2.85 l=14
xmp1s nm p1 sp1s vdd pmos_mirror
xrp1s vdd sp1s vss sky130_fd_pr__res_high_po w=2.85 l=14
xmnm_a nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmnm_b nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_c nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_d nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_e nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_f nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_g nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm_h nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmns_a ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmns_b ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_c ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_d ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_e ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_f ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_g ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns_h ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58

* dominant pole of the loop
* Without it the loop oscillates near 320 MHz, because the PMOS diode nodes
* carry most of the gate load.
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up, weak pull-up of 0.42/8
xmsu_pull start en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_sense start ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu_off start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_kick p4 start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vg replica, two fingers at twice the unit current
* Left at its current to keep the power at tt under 16 mW, although it now
* holds nearly half of the variance of I1.
* The replica of M1 is cascoded by a replica of M3, so its VDS follows d1 in the
* core. As a plain diode it ran at 0.8 V of VDS against 0.5 V on M1, and DIBL
* spread gm1 over 15 to 26 mS across the corners.
xmpr_a vg p1 spr_a vdd pmos_mirror
xmpr_b vg p1 spr_b vdd pmos_mirror
xrpr_a vdd spr_a vss sky130_fd_pr__res_high_po w=2.85 l=14
xrpr_b vdd spr_b vss sky130_fd_pr__res_high_po w=2.85 l=14
xmrc1 vg vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmrc2 vg vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmr1 replica_drain vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmr2 replica_drain vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* vcas generator, M3 at a sixteenth of its current density
* vcas sits one VGS of mvc above vcas_foot, and mvc runs sixteen fingers on the
* unit current, so d1 lands about 0.17 V under the foot at ss_hot. The wide
* diode carries most of the foot current where the resistors are low, so the
* foot moves by under 30 mV between ss_hot and ss_hot_low_rc (a resistor alone
* moves it by about 45 mV there) and d1 and d2 stay near 0.35 V at both.
xmpv vcas p1 spv vdd pmos_mirror
xrpv vdd spv vss sky130_fd_pr__res_high_po w=2.85 l=14
xmvc1 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmvc2 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc3 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc4 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc5 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc6 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc7 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc8 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc9 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc10 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc11 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc12 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc13 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc14 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc15 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvc16 vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xrx vcas_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=8
xmvd1 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmvd2 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd3 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd4 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd5 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd6 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd7 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd8 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd9 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd10 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd11 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd12 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd13 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd14 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd15 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd16 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd17 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd18 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd19 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd20 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd21 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd22 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd23 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd24 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd25 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd26 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd27 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd28 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd29 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd30 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd31 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd32 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd33 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd34 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd35 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd36 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd37 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd38 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd39 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd40 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd41 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd42 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd43 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd44 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd45 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd46 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd47 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd48 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* power-down
* vg also discharges Cc through the fast-charge switch, hence the 4 um pull-down.
xmoff_p1 p1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_p4 p4 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_ng ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_nm nm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_vg vg en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff_vcas vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast-charge timer
* The 1/64 copy of the unit current charges 1.6 pF, so Tfc scales with the time
* the bias takes to charge vg and is 3 to 5 times that time.
* The reset is two 4 um fingers so that it clears the timer faster than xmoff_vg
* pulls vg down, and any en glitch that disturbs vg restarts the fast charge.
* With a 1 um reset a 3 ns glitch pulled vg to 0.06 V but left the timer at
* 1.2 V, and M2's gate then recovered through Rb alone.
* Its source resistor is about 64 times a unit's, 0.35 um wide to keep it short.
xmtc timer p1 stc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtc vdd stc vss sky130_fd_pr__res_high_po w=0.35 l=130
* With lp high the unit current is 1.7 times lower, and a second copy, half
* the first with twice its resistor, joins so that Tfc stays within 3 % of its
* high-power value. An equal copy gave 0.8 times it, since Tfc holds fixed
* delays too. fc held high past the function bench's 2 us would tie M2's gate
* to vg inside its gain window.
xmtsw stc_lp_top lp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtc_lp stc_lp_top stc_lp vss sky130_fd_pr__res_high_po w=0.35 l=260
xmtc_lp timer p1 stc_lp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtr1 timer en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmtr2 timer en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* fc driver, long first stage against the slow ramp
xmti1_n timer_inv timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmti1_p timer_inv timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmti2_n timer_buf timer_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmti2_p timer_buf timer_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmti3_n fc timer_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti3_p fc timer_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_bias
