* dholna sleep: supply current with en low, from high gain, from low gain and from low power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
* enabled and settled, en falls at 2 us
ven endrive 0 pulse({vdd} 0 2u 0.2n 0.2n 1 2)
* lg low, then high in the second run, and lp high with lg low in the third
.param lgset=0
.param lpset=0
vlg lgdrive 0 {lgset*vdd}
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
* Gear, because trapezoidal steps make the supply current alternate by tens of uA.
option method=gear
save i(vdd) v(en) v(xdut.vg) v(xdut.vcas) v(xdut.fc)
tran 2n 10u 0 5n
write sleep.raw i(vdd) v(en) v(xdut.vg) v(xdut.vcas) v(xdut.fc)
alterparam lgset=1
reset
option method=gear
tran 2n 10u 0 5n
set appendwrite
write sleep.raw i(vdd) v(en) v(xdut.vg) v(xdut.vcas) v(xdut.fc)
alterparam lgset=0
alterparam lpset=1
reset
option method=gear
tran 2n 10u 0 5n
write sleep.raw i(vdd) v(en) v(xdut.vg) v(xdut.vcas) v(xdut.fc)
.endc
.end
