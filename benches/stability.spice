* dholna stability: input reflection from 10 MHz to 20 GHz
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
ven endrive 0 {vdd}
vlg lgdrive 0 0
vlp lpdrive 0 0
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
save v(board)
ac dec 100 1e7 2e10
write stability.raw v(board)
.endc
.end
