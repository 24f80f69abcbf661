* NESVO tune ends: the top of band 000 and the bottom of band 111, as in the tune bench
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3
vdd vdd 0 {vdd}
ven ens 0 {vdd}

* the tune bench's 0.5 pC differential kick
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn

tran 2p 8n 0 2p
wrdata tune_0_0.3.dat v(xdut.outp) v(xdut.outn)
destroy all

alterparam band=7
alterparam vtune_v=1.2
reset
tran 2p 8n 0 2p
wrdata tune_7_1.2.dat v(xdut.outp) v(xdut.outn)
destroy all
.endc
.end
