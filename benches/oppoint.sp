* NESVO oppoint: DC operating point of the core against the headroom budget, band 011 at 0.75 V
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=3 vtune_v=0.75
vdd vdd 0 {vdd}
ven ens 0 {vdd}

.control
op
let vbs = v(xdut.pw) - v(xdut.sp)
let m1_margin = @m.xdut.xcore.xpairs.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xpairs.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m3_margin = @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = @m.xdut.xcore.xtail.xmcore_c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtail.xmcore_c.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_margin = @m.xdut.xcore.xtail.xmcore.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtail.xmcore.msky130_fd_pr__nfet_01v8[vdsat]
let tail_ma = 1e3*@m.xdut.xcore.xtail.xmcore_c.msky130_fd_pr__nfet_01v8[id]
let vgs1 = @m.xdut.xcore.xpairs.xm1.msky130_fd_pr__nfet_01v8[vgs]
let vgs3 = @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[vgs]
let vth3 = @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[vth]
let sink_margin = @m.xdut.xbias.xmfsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmfsink.msky130_fd_pr__nfet_01v8[vdsat]
let replica_ua = 1e6*@m.xdut.xbias.xmrep.msky130_fd_pr__nfet_01v8[id]
let follower_ua = 1e6*@m.xdut.xbias.xmpw.msky130_fd_pr__pfet_01v8_lvt[id]
let replica_error = v(xdut.xbias.rs) - v(xdut.sp)
let gm1_ms = 1e3*@m.xdut.xcore.xpairs.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "outp_v = $&v(xdut.outp)"
echo "vg_v = $&v(xdut.vg)"
echo "sp_v = $&v(xdut.sp)"
echo "xp_v = $&v(xdut.xp)"
echo "vgx_v = $&v(xdut.vgx)"
echo "tail_v = $&v(xdut.tail)"
echo "pw_v = $&v(xdut.pw)"
echo "vbs_v = $&vbs"
echo "vgs1_v = $&vgs1"
echo "vgs3_v = $&vgs3"
echo "vth3_v = $&vth3"
echo "gm1_ms = $&gm1_ms"
echo "tail_ma = $&tail_ma"
echo "m1_margin_v = $&m1_margin"
echo "m3_margin_v = $&m3_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "mirror_margin_v = $&mirror_margin"
echo "replica_v = $&v(xdut.xbias.rs)"
echo "replica_error_v = $&replica_error"
echo "ref_v = $&v(xdut.xbias.ref)"
echo "follower_gate_v = $&v(xdut.xbias.fg)"
echo "sink_margin_v = $&sink_margin"
echo "replica_ua = $&replica_ua"
echo "follower_ua = $&follower_ua"
.endc
.end
