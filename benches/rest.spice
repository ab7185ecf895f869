* dholna rest: a transient started from the operating point stays there
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
ven endrive 0 {vdd}
vlg lgdrive 0 0
vlp lpdrive 0 0
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
* The operating point takes the first saved vector as its scale, so v(en) leads
* and is not written.
save v(en) v(xdut.vg) v(xdut.vcas) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
op
write rest.raw v(xdut.vg) v(xdut.vcas) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
tran 0.1n 200n 0 0.1n
set appendwrite
write rest.raw v(xdut.vg) v(xdut.vcas) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
.endc
.end
