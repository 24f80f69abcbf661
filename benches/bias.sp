* NESVO bias: Colpitts well current while oscillating, then PW on a small supply step through the follower
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3 enable=1 step=0
vdd vdd 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd+step})
ven ens 0 {enable*vdd}
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames

* highest band, where the tank swing and so the source swing is largest
save xdut.outp xdut.outn @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xcore.xpairs.xm4.msky130_fd_pr__nfet_01v8[ibs]
tran 2p 12n 0 2p
let well = @m.xdut.xcore.xpairs.xm3.msky130_fd_pr__nfet_01v8[ibs] + @m.xdut.xcore.xpairs.xm4.msky130_fd_pr__nfet_01v8[ibs]
wrdata bias_well.dat v(xdut.outp) v(xdut.outn) well
destroy all

* 20 mV supply step with the core idle, so that PW carries no tank ripple
alterparam enable=0
alterparam step=0.02
reset
save xdut.pw
tran 10p 60n 0 10p
wrdata bias_step.dat v(xdut.pw)
.endc
.end
