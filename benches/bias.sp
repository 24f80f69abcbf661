* NESVO bias: body bias and well current while oscillating, then load and supply steps on PW through the follower
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3 enable=1 step=0 load=0 standing=1e15
vdd vdd 0 pwl(0 {vdd} 10n {vdd} 10.1n {vdd+step})
ven ens 0 {enable*vdd}
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

* load on PW
* In the load run the 1 MOhm draws about 1 uA, the well_current limit, all the time, and the
* well run leaves it out. The step then draws 10 uA more with a 100 ps edge, which takes the
* follower from about 25 to 15 uA and moves PW by about 40 mV, more than the 11 mV that the
* Colpitts sources pull off PW when EN rises (startup bench, tt).
iload xdut.pw 0 pulse(0 {load} 10n 100p 100p 1 2)
rload xdut.pw 0 {standing}

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames

* highest band, where the tank swing and so the source swing is largest
* The well current is read from the strap, the one path from the follower into PW, less the
* charge that the PW net's capacitance takes (the well diode at its last point), so it needs no
* probe inside the core.
save xdut.outp xdut.outn xdut.pw xdut.sp xdut.sn @r.xdut.xbias.xrstrap.rbody[i]
tran 2p 12n 0 2p
let strap = @r.xdut.xbias.xrstrap.rbody[i]
let cpw = 0*time + @c.xdut.xbias.xcpw.c1[c] + @c.xdut.xbias.cwpw[c] + @c.xdut.xbias.xrstrap.xc1.c0[c] + @d.xdut.dpw[cd]
wrdata bias_well.dat v(xdut.outp) v(xdut.outn) v(xdut.pw) v(xdut.sp) v(xdut.sn) strap cpw
destroy all

* load step with the core idle, so that PW carries no tank ripple
alterparam enable=0
alterparam load=10u
alterparam standing=1meg
reset
save xdut.pw
tran 10p 50n 0 10p
wrdata bias_load.dat v(xdut.pw)
destroy all

* 20 mV supply step, core idle
alterparam load=0
alterparam standing=1e15
alterparam step=0.02
reset
save xdut.pw
tran 10p 60n 0 10p
wrdata bias_step.dat v(xdut.pw)
.endc
.end
