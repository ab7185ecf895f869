* dholna startup: slow supply ramp with en tied high, then with lp tied high as well
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 pwl(0 0 50u {vdd})
vs emf 0 0
vlg lgdrive 0 0
* lp low, then tied high in the second ramp
.param lpset=0
vlp lpdrive 0 pwl(0 0 50u {lpset*vdd})
xenv emf board rfin outp outn lp1 lp2 vdd en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
save v(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
tran 10n 51u 0 20n
write startup.raw v(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
alterparam lpset=1
reset
tran 10n 51u 0 20n
set appendwrite
write startup.raw v(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
.endc
.end
