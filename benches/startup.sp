* NESVO startup: enable at 0, 1 fC differential kick at 2 ns, lowest band
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=7 vtune_v=1.2 enabled=0
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {enabled*vdd} 100p {vdd})

* 1 fC: 10 uA for 100 ps
ikick xdut.outn xdut.outp pulse(0 10u 2n 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn xdut.vg xdut.vgx xdut.pw l.xdut.xlt1.l1#branch l.xdut.xlt2.l1#branch
tran 2p 40n 0 2p
let tail = l.xdut.xlt1.l1#branch + l.xdut.xlt2.l1#branch
wrdata startup.dat v(xdut.outp) v(xdut.outn) v(xdut.vg) v(xdut.vgx) v(xdut.pw) tail
destroy all

* settled bias: the DC operating point with EN high and the tank balanced
alterparam enabled=1
reset
op
let tail = l.xdut.xlt1.l1#branch + l.xdut.xlt2.l1#branch
wrdata startup_settled.dat v(xdut.vg) v(xdut.vgx) v(xdut.pw) tail
.endc
.end
