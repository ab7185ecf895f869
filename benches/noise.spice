* dholna noise: noise figure from 0.4 to 2.5 GHz on the differential output, in high and low gain and at low power
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
ven endrive 0 {vdd}
* lg low, then high in the second pass, and lp high with lg low in the third
.param lgset=0
.param lpset=0
vlg lgdrive 0 {lgset*vdd}
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
* No save list here: with one, ngspice keeps no data for the noise analysis.
ac lin 22 0.4e9 2.5e9
write noise.raw v(outp) v(outn)
noise v(outp,outn) vs lin 22 0.4e9 2.5e9
setplot noise1
set appendwrite
write noise.raw onoise_spectrum
alterparam lgset=1
reset
ac lin 22 0.4e9 2.5e9
write noise.raw v(outp) v(outn)
noise v(outp,outn) vs lin 22 0.4e9 2.5e9
* the second noise analysis makes plots noise3 (spectrum) and noise4 (integrated)
setplot noise3
write noise.raw onoise_spectrum
alterparam lgset=0
alterparam lpset=1
reset
ac lin 22 0.4e9 2.5e9
write noise.raw v(outp) v(outn)
noise v(outp,outn) vs lin 22 0.4e9 2.5e9
setplot noise5
write noise.raw onoise_spectrum
.endc
.end
