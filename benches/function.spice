* dholna function: a 2.4 GHz tone through the whole circuit, woken from sleep, then the same with lp high
.include circuits/dholna.spice
.include benches/environment.spice

* -40 dBm available from 50 ohm is 6.3246 mV peak EMF, and the tone starts 1.9 us
* after the edge
vdd vdd 0 {vdd}
vs emf 0 sin(0 6.3246m 2.4e9 2.1u)
ven endrive 0 pulse(0 {vdd} 0.2u 0.2n 0.2n 1 2)
vlg lgdrive 0 0
* lp low, then held high in the second run
.param lpset=0
vlp lpdrive 0 {lpset*vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

* step marker, on a node of its own
* Its edges are breakpoints every 40 ps from 10 ns before the window, so the
* wake-up and the tone's first 90 ns run on steps up to 1 ns and only the
* measured tone gets the fine ones. ngspice cuts its step after every
* breakpoint, so this gives steps of about 10 ps. Breakpoints every 20 ps gave
* 4.5 ps steps and 0.04 dB more gain at tt for 1.6 times the CPU time, and
* every 80 ps 0.17 dB less.
vmark mark 0 pulse(0 1 2.19u 40p 40p 40p 160p)
rmark mark 0 1k

.control
set num_threads=1
save v(outp) v(outn) v(en)
tran 10p 2.31u 0 1n
write function.raw v(outp) v(outn) v(en)
alterparam lpset=1
reset
tran 10p 2.31u 0 1n
set appendwrite
write function.raw v(outp) v(outn) v(en)
.endc
.end
