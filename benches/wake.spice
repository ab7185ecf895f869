* dholna wake: enable edge to settled drain currents, and power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
* en rises at 1 us from sleep
ven endrive 0 pulse(0 {vdd} 1u 0.2n 0.2n 1 2)
xenv emf board rfin outp outn lp1 lp2 endrive en vdd 0 environment
xdut rfin outp outn lp1 lp2 en vdd 0 dholna

.control
set num_threads=1
save i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2)
tran 2n 21u 0 5n
write wake.raw i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2)
.endc
.end
