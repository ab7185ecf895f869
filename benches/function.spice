* dholna function: a 2.4 GHz tone through the whole circuit, woken from sleep
.include circuits/dholna.spice
.include benches/environment.spice

* -40 dBm available from 50 ohm is 6.3246 mV peak EMF; the tone starts 1.9 us
* after the edge; 10 ps steps resolve the tone to 0.05 dB of the ac bench
vdd vdd 0 {vdd}
vs emf 0 sin(0 6.3246m 2.4e9 2.1u)
ven endrive 0 pulse(0 {vdd} 0.2u 0.2n 0.2n 1 2)
xenv emf board rfin outp outn lp1 lp2 endrive en vdd 0 environment
xdut rfin outp outn lp1 lp2 en vdd 0 dholna

.control
set num_threads=1
save v(outp) v(outn) v(en)
tran 10p 2.35u 0 10p
write function.raw v(outp) v(outn) v(en)
.endc
.end
