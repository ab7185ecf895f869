* lna_core gain at 2.4 GHz, bias held by the bench
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
xsource emf board rfin 0 source_pad
xchoke board 0 choke
xcoils vdd lp1 lp2 peaking_coils
xmixer outp outn 0 mixer_load

* vg and vcas at the values the bias cell gives at tt, behind 10 kohm
vvg vgset 0 0.83
rvg vgset vg 10k
vvcas vcasset 0 1.39
rvcas vcasset vcas 10k
vfc fc 0 0

* enabled, high gain, both pins behind 1 kohm as in the bench environment
ven endrive 0 {vdd}
ren endrive en 1k
vlg lgdrive 0 0
rlg lgdrive lg 1k

xcore rfin outp outn lp1 lp2 vg vcas fc lg en vdd 0 lna_core

.control
set num_threads=1
save v(outp) v(outn) v(board) v(rfin) v(xcore.g2) i(v.xcoils.vid1) i(v.xcoils.vid2)
ac lin 241 0.1e9 2.5e9
write core_gain.raw v(outp) v(outn) v(board) v(rfin) v(xcore.g2) i(v.xcoils.vid1) i(v.xcoils.vid2)
.endc
.end
