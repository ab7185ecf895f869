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

.subckt lna_bias en vg vcas fc vdd vss

* enable buffer
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbuf_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, K = 4 in the core's 4 um finger
* Both drains sit on matched PMOS diodes rather than one on its own gate, so the
* pair sees the same VDS and its DIBL cancels. A plain diode-connected pair moved
* gm1 from 12 to 18 mS between 1.62 and 1.98 V at tt.
xmn1 p1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn41 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmn42 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn43 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmn44 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* RB sized for gm1 near 20.5 mS at ss_hot, where the noise figure binds, so gm1
* runs near 23.6 mS at tt and 25.8 mS at ff_hot. Shorter, the samples with the
* most bias current push M4 to the edge of triode.
xrb src4 vss vss sky130_fd_pr__res_high_po w=2.85 l=8.8

* PMOS diodes and copies, 64/0.35
* The gate length stays short because the PMOS threshold rises with length, and
* 1 um devices left the four-unit device under 0.2 V of VDS at 1.62 V. Eight
* fingers keep VSG near 1 V.
xmp1 p1 p1 vdd vdd pmos_mirror
xmp4 p4 p4 vdd vdd pmos_mirror

* current comparison on ng
* ng is charged by a copy of the four-unit current and discharged by a copy of
* the unit current, so the loop settles where the two are equal. Every copy has
* its drain near 0.8 V, so the PMOS output conductance cancels as well.
* The nm mirror is 16/1 because its offset moves the balance point one for one.
* At 4/0.15 it spread gm1 by 20 % (one sigma) over mismatch.
xmp4s ng p4 vdd vdd pmos_mirror
xmp1s nm p1 vdd vdd pmos_mirror
xmnm1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmnm2 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmnm4 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmns1 ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xmns2 ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns3 ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmns4 ng nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58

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
* The replica of M1 is cascoded by a replica of M3, so its VDS follows d1 in the
* core. As a plain diode it ran at 0.8 V of VDS against 0.5 V on M1, and DIBL
* spread gm1 over 15 to 26 mS across the corners.
xmpr_a vg p1 vdd vdd pmos_mirror
xmpr_b vg p1 vdd vdd pmos_mirror
xmrc1 vg vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmrc2 vg vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmr1 replica_drain vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmr2 replica_drain vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

* vcas generator, replica of M3 at the unit current
* vcas sits one cascode VGS above vcas_foot, so d1 lands on vcas_foot. The unit
* current in the resistor follows the overdrive, and the wide diode caps it at
* the fast corner, which keeps d1 within 0.45 to 0.55 V.
xmpv vcas p1 vdd vdd pmos_mirror
xmvc vcas vcas vcas_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx vcas_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=7
xmvd1 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62
xmvd2 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd3 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd4 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd5 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd6 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd7 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xmvd8 vcas_foot vcas_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.33 ps=8.62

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
xmtc timer p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
