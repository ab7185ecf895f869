* dholna bench environment: the parts outside the IP

* 50 ohm source, pad and bond wire
* Values of the pad and bond wire follow Fig. 1 of "CMOS 65 nm wideband LNA
* reliability estimation" (Maris Ferreira, Petit, Naviner, NEWCAS 2009).
.subckt source_pad emf board rfin vss
rsource emf board 50
cbond board vss 200f
lbond board bond 1n
rbond bond pad 0.5
cpad pad vss 200f
rpad pad rfin 0.2
.ends source_pad

* input choke, 100 nH, Q 8 at 402 MHz
.subckt choke board vss
lchoke board wind 100n
rwind wind vss 2
rloss board vss 2.02k
.ends choke

* shunt-peaking coils, Q 8 at 2.4 GHz, L2 = L1/2
.subckt peaking_coils vdd lp1 lp2
vid1 vdd a1 0
l1 a1 c1 16n
rl1 c1 lp1 30.2
vid2 vdd a2 0
l2 a2 c2 8n
rl2 c2 lp2 15.1
.ends peaking_coils

* mixer input capacitance
.subckt mixer_load outp outn vss
cmixp outp vss 250f
cmixn outn vss 250f
.ends mixer_load

* everything around one dholna
.subckt environment emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd vss
xsource emf board rfin vss source_pad
xchoke board vss choke
xcoils vdd lp1 lp2 peaking_coils
xmixer outp outn vss mixer_load
ren endrive en 1k
rlg lgdrive lg 1k
rlp lpdrive lp 1k
.ends environment
