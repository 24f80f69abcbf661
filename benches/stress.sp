* NESVO stress: voltages across the terminals of every MOS in the core while it runs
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

* every terminal net of the core's MOS devices; post_stress.py fails on one left out
save vdd vtune b2 b1 b0 ib en xdut.outp xdut.outn xdut.sp xdut.sn xdut.xp xdut.xn xdut.tail xdut.vg xdut.pw xdut.vbn xdut.vcb xdut.vmid xdut.vlo
save xdut.xcore.xpairs.gp xdut.xcore.xpairs.gn
save xdut.xcore.xtail.cas_source xdut.xcore.xtail.core_mid xdut.xcore.xtail.en_b xdut.xcore.xtail.en_d xdut.xcore.xtail.pbias xdut.xcore.xtail.ref_mid xdut.xcore.xtail.vcb_bias
save xdut.xcore.xtank.gvp xdut.xcore.xtank.gvn xdut.xcore.xtank.on0 xdut.xcore.xtank.on1 xdut.xcore.xtank.on2 xdut.xcore.xtank.bias0 xdut.xcore.xtank.bias1 xdut.xcore.xtank.bias2 xdut.xcore.xtank.xd0.bitb xdut.xcore.xtank.xd1.bitb xdut.xcore.xtank.xd2.bitb
save xdut.xcore.xtank.xu0.np xdut.xcore.xtank.xu0.nn xdut.xcore.xtank.xu1a.np xdut.xcore.xtank.xu1a.nn xdut.xcore.xtank.xu1b.np xdut.xcore.xtank.xu1b.nn xdut.xcore.xtank.xu2a.np xdut.xcore.xtank.xu2a.nn xdut.xcore.xtank.xu2b.np xdut.xcore.xtank.xu2b.nn xdut.xcore.xtank.xu2c.np xdut.xcore.xtank.xu2c.nn xdut.xcore.xtank.xu2d.np xdut.xcore.xtank.xu2d.nn

foreach code 0 7
  foreach tuning 0.3 1.2
    alterparam band=$code
    alterparam vtune_v=$tuning
    reset
    tran 2p 10n 0 2p
    wrdata stress_{$code}_{$tuning}_ports.dat v(vdd) v(vtune) v(b2) v(b1) v(b0) v(ib) v(en) v(xdut.outp) v(xdut.outn) v(xdut.sp) v(xdut.sn) v(xdut.xp) v(xdut.xn) v(xdut.tail) v(xdut.vg) v(xdut.pw) v(xdut.vbn) v(xdut.vcb) v(xdut.vmid) v(xdut.vlo) 
    wrdata stress_{$code}_{$tuning}_pairs.dat v(xdut.xcore.xpairs.gp) v(xdut.xcore.xpairs.gn) 
    wrdata stress_{$code}_{$tuning}_tail.dat v(xdut.xcore.xtail.cas_source) v(xdut.xcore.xtail.core_mid) v(xdut.xcore.xtail.en_b) v(xdut.xcore.xtail.en_d) v(xdut.xcore.xtail.pbias) v(xdut.xcore.xtail.ref_mid) v(xdut.xcore.xtail.vcb_bias) 
    wrdata stress_{$code}_{$tuning}_tank.dat v(xdut.xcore.xtank.gvp) v(xdut.xcore.xtank.gvn) v(xdut.xcore.xtank.on0) v(xdut.xcore.xtank.on1) v(xdut.xcore.xtank.on2) v(xdut.xcore.xtank.bias0) v(xdut.xcore.xtank.bias1) v(xdut.xcore.xtank.bias2) v(xdut.xcore.xtank.xd0.bitb) v(xdut.xcore.xtank.xd1.bitb) v(xdut.xcore.xtank.xd2.bitb) 
    wrdata stress_{$code}_{$tuning}_bank.dat v(xdut.xcore.xtank.xu0.np) v(xdut.xcore.xtank.xu0.nn) v(xdut.xcore.xtank.xu1a.np) v(xdut.xcore.xtank.xu1a.nn) v(xdut.xcore.xtank.xu1b.np) v(xdut.xcore.xtank.xu1b.nn) v(xdut.xcore.xtank.xu2a.np) v(xdut.xcore.xtank.xu2a.nn) v(xdut.xcore.xtank.xu2b.np) v(xdut.xcore.xtank.xu2b.nn) v(xdut.xcore.xtank.xu2c.np) v(xdut.xcore.xtank.xu2c.nn) v(xdut.xcore.xtank.xu2d.np) v(xdut.xcore.xtank.xu2d.nn) 
    destroy all
  end
end
.endc
.end
