* dholna oppoint: device figures of the gain stage at its bias
* Device probes need the schematic's instance names, so this bench runs on the
* schematic only.
.include circuits/dholna.spice
.include benches/environment.spice

vdd vdd 0 {vdd}
vs emf 0 0
ven endrive 0 {vdd}
xenv emf board rfin outp outn lp1 lp2 endrive en vdd 0 environment
xdut rfin outp outn lp1 lp2 en vdd 0 dholna

.control
set num_threads=1
op
let gm1_ms = 1e3*(@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1d.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm1e.msky130_fd_pr__nfet_01v8[gm])
let gm2_ms = 1e3*(@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2b.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2d.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2e.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2f.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2g.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2h.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2i.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm2j.msky130_fd_pr__nfet_01v8[gm])
let m1_unit_gm_ms = 1e3*@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]
let m1_unit_gmbs_ms = 1e3*@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gmbs]
let m1_unit_gds_ms = 1e3*@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gds]
let m2_unit_gm_ms = 1e3*@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gm]
let m2_unit_gmbs_ms = 1e3*@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gmbs]
let m2_unit_gds_ms = 1e3*@m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gds]
let m3_unit_gm_ms = 1e3*@m.xdut.xcore.xm3a.msky130_fd_pr__nfet_01v8[gm]
let m3_unit_gmbs_ms = 1e3*@m.xdut.xcore.xm3a.msky130_fd_pr__nfet_01v8[gmbs]
let m3_unit_gds_ms = 1e3*@m.xdut.xcore.xm3a.msky130_fd_pr__nfet_01v8[gds]
let m4_unit_gm_ms = 1e3*@m.xdut.xcore.xm4a.msky130_fd_pr__nfet_01v8[gm]
let m4_unit_gmbs_ms = 1e3*@m.xdut.xcore.xm4a.msky130_fd_pr__nfet_01v8[gmbs]
let m4_unit_gds_ms = 1e3*@m.xdut.xcore.xm4a.msky130_fd_pr__nfet_01v8[gds]
let cascode_loss_cg = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gds]/(@m.xdut.xcore.xm3a.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm3a.msky130_fd_pr__nfet_01v8[gmbs])
let cascode_loss_cs = @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[gds]/(@m.xdut.xcore.xm4a.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xm4a.msky130_fd_pr__nfet_01v8[gmbs])
let vg_v = v(xdut.vg)
let vcas_v = v(xdut.vcas)
let d1_v = v(xdut.xcore.d1)
let d2_v = v(xdut.xcore.d2)
print gm1_ms gm2_ms m1_unit_gm_ms m1_unit_gmbs_ms m1_unit_gds_ms m2_unit_gm_ms m2_unit_gmbs_ms m2_unit_gds_ms m3_unit_gm_ms m3_unit_gmbs_ms m3_unit_gds_ms m4_unit_gm_ms m4_unit_gmbs_ms m4_unit_gds_ms cascode_loss_cg cascode_loss_cs vg_v vcas_v d1_v d2_v
.endc
.end
