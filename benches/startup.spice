* dholna startup: slow supply ramp with en tied high
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 pwl(0 0 50u {vdd})
vs emf 0 0
vlg lgdrive 0 0
vlp lpdrive 0 0
xenv emf board rfin outp outn lp1 lp2 vdd en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
save v(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
tran 10n 51u 0 20n
write startup.raw v(vdd) i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)
.endc
.end
