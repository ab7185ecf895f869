* dholna balance: gain and phase imbalance at 2.4 GHz, in high and low gain and at low power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
ven endrive 0 {vdd}
* lg low, then high in the third pass, and lp high with lg low in the fourth
.param lgset=0
.param lpset=0
vlg lgdrive 0 {lgset*vdd}
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

* probe of the balance's sensitivity to outn's load, 10 fF in the second run only
.param cprobe=1e-21
cprobe outn 0 {cprobe}

.control
set num_threads=1
save v(outp) v(outn)
ac lin 3 0.4e9 2.4e9
write balance.raw v(outp) v(outn)
alterparam cprobe=10e-15
reset
ac lin 3 0.4e9 2.4e9
set appendwrite
write balance.raw v(outp) v(outn)
alterparam cprobe=1e-21
alterparam lgset=1
reset
ac lin 3 0.4e9 2.4e9
write balance.raw v(outp) v(outn)
alterparam lgset=0
alterparam lpset=1
reset
ac lin 3 0.4e9 2.4e9
write balance.raw v(outp) v(outn)
.endc
.end
