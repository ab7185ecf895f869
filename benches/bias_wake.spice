* lna_bias wake: enable edge to settled vg and vcas, cell alone with the core's load
.include circuits/lna_bias.spice

vdd vdd 0 {vdd}
* en rises at 1 us from sleep, 0.2 ns edge behind 1 kohm
ven endrive 0 pulse(0 {vdd} 1u 0.2n 0.2n 1 2)
ren endrive en 1k
* lp low, behind 1 kohm
vlp lpdrive 0 0
rlp lpdrive lp 1k
xdut en lp vg vcas fc vdd 0 lna_bias

* decoupling of vg and vcas in the gain stage, about 1.8 pF each
xcvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gates of M1, five 24/0.15 devices of six fingers
xm1a 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1b 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1c 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1d 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9
xm1e 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=5.16 as=5.76 pd=26.6 ps=34.9

.control
set num_threads=1
save v(en) v(vg) v(vcas) v(fc) i(vdd)
tran 2n 8u 0 5n
write bias_wake.raw v(en) v(vg) v(vcas) v(fc) i(vdd)
.endc
.end
