* dholna: lna_core with its bias
.subckt dholna rfin outp outn lp1 lp2 en lg lp vdd vss cell_wiring=0
xcore rfin outp outn lp1 lp2 vg vcas fc lg en vdd vss lna_core
xbias en lp vg vcas fc vdd vss lna_bias

* isolated p-well junctions to the deep n-well on vdd
* Magic extracts these wells as no device, so the junctions live here, where the
* schematic and the extracted cells both see them. Sizes are the drawn wells.
* The extracted cells also carry Magic's linear overlap of the wells (0.12 fF/um2),
* which counts them about 30 % high there.
ddw1a rfin vdd pw2dn_junction area=30.4 pj=22.3
ddw1b rfin vdd pw2dn_junction area=30.4 pj=22.3
ddw1c rfin vdd pw2dn_junction area=30.4 pj=22.3
ddw1d rfin vdd pw2dn_junction area=30.4 pj=22.3
ddw1e rfin vdd pw2dn_junction area=30.4 pj=22.3
ddw2 vss vdd pw2dn_junction area=364.4 pj=267.1

* wells of the beta-multiplier pair, as drawn in lna_bias
* Every unit has an island of its own, four mn4 fingers on src4 (sixteen
* wells) or one mn1 finger on vss (four). The two dummy wells at the ends of
* the pair are on vss too.
ddw4a xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4b xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4c xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4d xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4e xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4f xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4g xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4h xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4i xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4j xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4k xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4l xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4m xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4n xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4o xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddw4p xbias.src4 vdd pw2dn_junction area=31.99 pj=23.54
ddwn1a vss vdd pw2dn_junction area=20.88 pj=20.58
ddwn1b vss vdd pw2dn_junction area=20.88 pj=20.58
ddwn1c vss vdd pw2dn_junction area=20.88 pj=20.58
ddwn1d vss vdd pw2dn_junction area=20.88 pj=20.58
ddwda vss vdd pw2dn_junction area=23.66 pj=21.32
ddwdb vss vdd pw2dn_junction area=23.66 pj=21.32

* p-well to deep n-well junction, with the capacitance and leakage of the
* kit's parasitic__diode_pw2dn card and no series resistance
* The kit's card divides its series resistance by the area, which at areas in
* um2 leaves about 1e-11 ohm inside each diode. That 1e11 S branch drowned the
* other currents at the well's node: the operating point moved by up to 1.5 %
* with unrelated elements and the solver, and no transient rested at it.
.model pw2dn_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3.0 tref=30

* estimated wire loads of the top-level routes
cwrfin rfin vss 50f
cwvg vg vss 30f
cwvcas vcas vss 30f
cwfc fc vss 15f
cwlg lg vss 15f

* wiring of lna_core's outputs, for its schematic (cell_wiring=1)
* The extracted cell carries this wiring itself, and the sign-off's LVS takes
* no ideal element inside a drawn cell, so the estimate sits here and is off
* by default. Each value is all of Magic's capacitance on the net (to d1, d2,
* vdd, vss, the cascode gates and the other output), taken to vss.
cwoutp outp vss {cell_wiring*62f}
cwoutn outn vss {cell_wiring*104f}
.ends dholna
