* NESVO power: whole IP oscillating in band 011 at 0.75 V, bias input included
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=3 vtune_v=0.75
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn vdd vdd#branch
tran 2p 12n 0 2p
* the bench bias current is drawn from vdd too, so i(vdd) counts it
let supply = -i(vdd)
wrdata power.dat v(xdut.outp) v(xdut.outn) v(vdd) supply
.endc
.end
