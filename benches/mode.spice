* dholna mode: lg toggled with en high, until both drain currents settle, then lp toggled the same way, with the power of each state
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
ven endrive 0 {vdd}
* lg rises at 0.5 us and falls at 3 us, and lp does the same in the second run
.param lgpulse=1
.param lppulse=0
vlg lgdrive 0 pulse(0 {lgpulse*vdd} 0.5u 0.2n 0.2n 2.5u 10u)
vlp lpdrive 0 pulse(0 {lppulse*vdd} 0.5u 0.2n 0.2n 2.5u 10u)
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
* d1 and d2 are inner nets of lna_core, reached by their flattened names, so
* the layout must label them.
set num_threads=1
save i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(lg) v(xdut.vcas) v(xdut.vg) v(xdut.xcore.vcas_hg) v(xdut.xcore.vcas_lg) v(xdut.xcore.d1) v(xdut.xcore.d2) v(lp)
tran 1n 5.5u 0 5n
write mode.raw i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(lg) v(xdut.vcas) v(xdut.vg) v(xdut.xcore.vcas_hg) v(xdut.xcore.vcas_lg) v(xdut.xcore.d1) v(xdut.xcore.d2)
alterparam lgpulse=0
alterparam lppulse=1
reset
tran 1n 5.5u 0 5n
set appendwrite
write mode.raw i(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2) v(lg) v(xdut.vcas) v(xdut.vg) v(xdut.xcore.vcas_hg) v(xdut.xcore.vcas_lg) v(xdut.xcore.d1) v(xdut.xcore.d2) v(lp)
.endc
.end
