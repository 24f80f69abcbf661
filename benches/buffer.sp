* NESVO buffer: swing at the CML divider input, highest and lowest band
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save ckp ckn
* highest band at its top end
alterparam band=0
alterparam vtune_v=0.3
reset
tran 2p 12n 0 2p
wrdata buffer_high.dat v(ckp) v(ckn)
destroy all

* lowest band at its bottom end
alterparam band=7
alterparam vtune_v=1.2
reset
tran 2p 12n 0 2p
wrdata buffer_low.dat v(ckp) v(ckn)
.endc
.end
