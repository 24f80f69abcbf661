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
* Inner nets carry the extraction's flat names (xtank.xu0.np becomes xtank_xu0_np), because the
* row is judged on the extracted core; a --schematic run of this bench cannot find them.
save vdd vtune b2 b1 b0 ib en xdut.outp xdut.outn xdut.sp xdut.sn xdut.xp xdut.xn xdut.tail xdut.vg xdut.pw xdut.vbn xdut.vcb xdut.vmid xdut.vlo
save xdut.xcore.xpairs_gp xdut.xcore.xpairs_gn xdut.xcore.xpairs_outp_m3 xdut.xcore.xpairs_outn_m3
save xdut.xcore.xtail_cas_source xdut.xcore.xtail_core_mid xdut.xcore.xtail_en_b xdut.xcore.xtail_en_d xdut.xcore.xtail_pbias xdut.xcore.xtail_ref_mid xdut.xcore.xtail_vcb_bias xdut.xcore.tail_mirror
save xdut.xcore.xtank_gvp xdut.xcore.xtank_gvn xdut.xcore.xtank_on0 xdut.xcore.xtank_on1 xdut.xcore.xtank_on2 xdut.xcore.xtank_bias0 xdut.xcore.xtank_bias1 xdut.xcore.xtank_bias2 xdut.xcore.xtank_xd0_bitb xdut.xcore.xtank_xd1_bitb xdut.xcore.xtank_xd2_bitb xdut.xcore.xtank_vtune_p xdut.xcore.xtank_vtune_n xdut.xcore.xtank_vmid_p xdut.xcore.xtank_vmid_n
save xdut.xcore.xtank_xu0_np xdut.xcore.xtank_xu0_nn xdut.xcore.xtank_xu1a_np xdut.xcore.xtank_xu1a_nn xdut.xcore.xtank_xu1b_np xdut.xcore.xtank_xu1b_nn xdut.xcore.xtank_xu2a_np xdut.xcore.xtank_xu2a_nn xdut.xcore.xtank_xu2b_np xdut.xcore.xtank_xu2b_nn xdut.xcore.xtank_xu2c_np xdut.xcore.xtank_xu2c_nn xdut.xcore.xtank_xu2d_np xdut.xcore.xtank_xu2d_nn

foreach code 0 7
  foreach tuning 0.3 1.2
    alterparam band=$code
    alterparam vtune_v=$tuning
    reset
    tran 2p 10n 0 2p
    wrdata stress_{$code}_{$tuning}_ports.dat v(vdd) v(vtune) v(b2) v(b1) v(b0) v(ib) v(en) v(xdut.outp) v(xdut.outn) v(xdut.sp) v(xdut.sn) v(xdut.xp) v(xdut.xn) v(xdut.tail) v(xdut.vg) v(xdut.pw) v(xdut.vbn) v(xdut.vcb) v(xdut.vmid) v(xdut.vlo) 
    wrdata stress_{$code}_{$tuning}_pairs.dat v(xdut.xcore.xpairs_gp) v(xdut.xcore.xpairs_gn) v(xdut.xcore.xpairs_outp_m3) v(xdut.xcore.xpairs_outn_m3) 
    wrdata stress_{$code}_{$tuning}_tail.dat v(xdut.xcore.xtail_cas_source) v(xdut.xcore.xtail_core_mid) v(xdut.xcore.xtail_en_b) v(xdut.xcore.xtail_en_d) v(xdut.xcore.xtail_pbias) v(xdut.xcore.xtail_ref_mid) v(xdut.xcore.xtail_vcb_bias) v(xdut.xcore.tail_mirror) 
    wrdata stress_{$code}_{$tuning}_tank.dat v(xdut.xcore.xtank_gvp) v(xdut.xcore.xtank_gvn) v(xdut.xcore.xtank_on0) v(xdut.xcore.xtank_on1) v(xdut.xcore.xtank_on2) v(xdut.xcore.xtank_bias0) v(xdut.xcore.xtank_bias1) v(xdut.xcore.xtank_bias2) v(xdut.xcore.xtank_xd0_bitb) v(xdut.xcore.xtank_xd1_bitb) v(xdut.xcore.xtank_xd2_bitb) v(xdut.xcore.xtank_vtune_p) v(xdut.xcore.xtank_vtune_n) v(xdut.xcore.xtank_vmid_p) v(xdut.xcore.xtank_vmid_n) 
    wrdata stress_{$code}_{$tuning}_bank.dat v(xdut.xcore.xtank_xu0_np) v(xdut.xcore.xtank_xu0_nn) v(xdut.xcore.xtank_xu1a_np) v(xdut.xcore.xtank_xu1a_nn) v(xdut.xcore.xtank_xu1b_np) v(xdut.xcore.xtank_xu1b_nn) v(xdut.xcore.xtank_xu2a_np) v(xdut.xcore.xtank_xu2a_nn) v(xdut.xcore.xtank_xu2b_np) v(xdut.xcore.xtank_xu2b_nn) v(xdut.xcore.xtank_xu2c_np) v(xdut.xcore.xtank_xu2c_nn) v(xdut.xcore.xtank_xu2d_np) v(xdut.xcore.xtank_xu2d_nn) 
    destroy all
  end
end
.endc
.end
