* NESVO tankbias: VMID and VLO against the supply, and the varactor junction bias while running
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=1.2

* The second source moves the supply about the corner's value for the DC sweep.
vdd vdds 0 {vdd}
vshift vdd vdds 0
ven ens 0 {vdd}
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames

* bias against supply, 0.1 V each side
save vdd xdut.vmid xdut.vlo
dc vshift -0.1 0.1 0.05
wrdata tankbias_dc.dat v(vdd) v(xdut.vmid) v(xdut.vlo)
destroy all

* junction bias at the top of the tuning range, both ends of the bank
foreach code 0 7
  alterparam band=$code
  reset
  save xdut.outp xdut.outn vtune xdut.vmid xdut.vlo
  tran 2p 8n 0 2p
  wrdata tankbias_{$code}.dat v(xdut.outp) v(xdut.outn) v(vtune) v(xdut.vmid) v(xdut.vlo)
  destroy all
end
.endc
.end
