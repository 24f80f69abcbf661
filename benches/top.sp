* NESVO top: whole circuit from enable, kicked, into the CML divider
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=3 vtune_v=0.75
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 100p {vdd})

* 1 fC differential kick 2 ns after enable
ikick xdut.outn xdut.outp pulse(0 10u 2n 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn ckp ckn qp qn
tran 2p 40n 0 2p
wrdata top.dat v(xdut.outp) v(xdut.outn) v(ckp) v(ckn) v(qp) v(qn)
.endc
.end
