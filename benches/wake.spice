* dholna wake: enable edge to settled drain currents, power, recovery from an en glitch, and wake-up in low gain and at low power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
* en rises at 1 us from sleep, then drops for 3 ns (between the 50 % points)
* at 11 us, once every current has settled
ven endrive 0 pwl(0 0 1u 0 1.0002u {vdd} 11u {vdd} 11.0002u 0 11.003u 0 11.0032u {vdd})
* lg low, then held high in the second run, and lp held high in the third
.param lgset=0
.param lpset=0
vlg lgdrive 0 {lgset*vdd}
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
save i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2) v(xdut.xbias.timer)
tran 2n 21u 0 5n
write wake.raw i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2) v(xdut.xbias.timer)
alterparam lgset=1
reset
tran 2n 21u 0 5n
set appendwrite
write wake.raw i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2) v(xdut.xbias.timer)
alterparam lgset=0
alterparam lpset=1
reset
tran 2n 21u 0 5n
write wake.raw i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(en) v(xdut.fc) v(xdut.vg) v(xdut.vcas) v(xdut.xcore.g2) v(xdut.xbias.timer)
.endc
.end
