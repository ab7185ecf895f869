* dholna ac: gain, input match, the CS gate coupling and the supply current at the operating point, in high and low gain, at high and low power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
ven endrive 0 {vdd}
* passes: high gain, low gain, then both again with lp high
.param lgset=0
.param lpset=0
vlg lgdrive 0 {lgset*vdd}
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
save v(outp) v(outn) v(board) v(rfin) v(xdut.xcore.g2) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) i(vdd)
op
write ac_op.raw i(vdd)
ac lin 241 0.1e9 2.5e9
write ac.raw v(outp) v(outn) v(board) v(rfin) v(xdut.xcore.g2) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
set appendwrite
alterparam lgset=1
reset
op
write ac_op.raw i(vdd)
ac lin 241 0.1e9 2.5e9
write ac.raw v(outp) v(outn) v(board) v(rfin) v(xdut.xcore.g2) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
alterparam lgset=0
alterparam lpset=1
reset
op
write ac_op.raw i(vdd)
ac lin 241 0.1e9 2.5e9
write ac.raw v(outp) v(outn) v(board) v(rfin) v(xdut.xcore.g2) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
alterparam lgset=1
reset
op
write ac_op.raw i(vdd)
ac lin 241 0.1e9 2.5e9
write ac.raw v(outp) v(outn) v(board) v(rfin) v(xdut.xcore.g2) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
.endc
.end
