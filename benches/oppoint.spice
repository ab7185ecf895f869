* dholna oppoint: device figures of the gain stage at its bias
* Device probes need the schematic's instance names, so this bench runs on the
* schematic only.
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
ven endrive 0 {vdd}
vlg lgdrive 0 0
vlp lpdrive 0 0
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna

.control
set num_threads=1
op
* The six fingers of a unit, and the units of a device, share one bias in
* high gain, so one inner finger stands for them.
let gm1_ms = 30e3*@m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gm]
let gm2_ms = 60e3*@m.xdut.xcore.xm2a.xf2.msky130_fd_pr__nfet_01v8[gm]
let m1_unit_gm_ms = 6e3*@m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gm]
let m1_unit_gmbs_ms = 6e3*@m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gmbs]
let m1_unit_gds_ms = 6e3*@m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gds]
let m2_unit_gm_ms = 6e3*@m.xdut.xcore.xm2a.xf2.msky130_fd_pr__nfet_01v8[gm]
let m2_unit_gmbs_ms = 6e3*@m.xdut.xcore.xm2a.xf2.msky130_fd_pr__nfet_01v8[gmbs]
let m2_unit_gds_ms = 6e3*@m.xdut.xcore.xm2a.xf2.msky130_fd_pr__nfet_01v8[gds]
let m3_unit_gm_ms = 6e3*@m.xdut.xcore.xm3a.xf2.msky130_fd_pr__nfet_01v8[gm]
let m3_unit_gmbs_ms = 6e3*@m.xdut.xcore.xm3a.xf2.msky130_fd_pr__nfet_01v8[gmbs]
let m3_unit_gds_ms = 6e3*@m.xdut.xcore.xm3a.xf2.msky130_fd_pr__nfet_01v8[gds]
let m4_unit_gm_ms = 6e3*@m.xdut.xcore.xm4a.xf2.msky130_fd_pr__nfet_01v8[gm]
let m4_unit_gmbs_ms = 6e3*@m.xdut.xcore.xm4a.xf2.msky130_fd_pr__nfet_01v8[gmbs]
let m4_unit_gds_ms = 6e3*@m.xdut.xcore.xm4a.xf2.msky130_fd_pr__nfet_01v8[gds]
let cascode_loss_cg = @m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gds]/(@m.xdut.xcore.xm3a.xf2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm3a.xf2.msky130_fd_pr__nfet_01v8[gmbs])
let cascode_loss_cs = @m.xdut.xcore.xm2a.xf2.msky130_fd_pr__nfet_01v8[gds]/(@m.xdut.xcore.xm4a.xf2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm4a.xf2.msky130_fd_pr__nfet_01v8[gmbs])
let vg_v = v(xdut.vg)
let vcas_v = v(xdut.vcas)
let d1_v = v(xdut.xcore.d1)
let d2_v = v(xdut.xcore.d2)
print gm1_ms gm2_ms m1_unit_gm_ms m1_unit_gmbs_ms m1_unit_gds_ms m2_unit_gm_ms m2_unit_gmbs_ms m2_unit_gds_ms m3_unit_gm_ms m3_unit_gmbs_ms m3_unit_gds_ms m4_unit_gm_ms m4_unit_gmbs_ms m4_unit_gds_ms cascode_loss_cg cascode_loss_cs vg_v vcas_v d1_v d2_v
.endc
.end
