* NESVO startup: EN high, low, then high again, 1 fC differential kick 2 ns after the last rise, lowest band
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=7 vtune_v=1.2 enabled=1 polarity=1
vdd vdd 0 {vdd}

* EN from the settled operating point: low at 1 ns for 60 ns, then high again at 61 ns
* The first high phase is short because the divider's .ic seeds the tank with a few uV that the
* running core would grow, and the low phase takes what grew down to nanovolts. The low phase
* is long enough for the cascode hold node to recover the 116 mV that its charge-return MIM
* takes when EN falls (about 40 ns at 25 uA), as it would in use, and for PW to drift if it
* were referred to the idle core.
ven ens 0 pwl(0 {enabled*vdd} 1n {enabled*vdd} 1.1n 0 61n 0 61.1n {vdd})

* 1 fC: 10 uA for 100 ps, in either direction
ikick xdut.outn xdut.outp pulse(0 {10u*polarity} 63n 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn xdut.vg xdut.vgx xdut.pw l.xdut.xlt1.l1#branch l.xdut.xlt2.l1#branch
tran 2p 87n 0 2p
let tail = l.xdut.xlt1.l1#branch + l.xdut.xlt2.l1#branch
wrdata startup_pos.dat v(xdut.outp) v(xdut.outn) v(xdut.vg) v(xdut.vgx) v(xdut.pw) tail
destroy all

alterparam polarity=-1
reset
save xdut.outp xdut.outn
tran 2p 87n 0 2p
wrdata startup_neg.dat v(xdut.outp) v(xdut.outn)
destroy all

* settled bias: the DC operating point with EN high and the tank balanced
alterparam polarity=1
reset
op
let tail = l.xdut.xlt1.l1#branch + l.xdut.xlt2.l1#branch
wrdata startup_settled.dat v(xdut.vg) v(xdut.vgx) v(xdut.pw) tail
.endc
.end
