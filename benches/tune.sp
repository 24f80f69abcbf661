* NESVO tune: every band at six tuning voltages, started near its final amplitude
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3
vdd vdd 0 {vdd}
ven ens 0 {vdd}

* 0.5 pC differential kick, about 0.4 V across the tank, so that each run is near its final
* amplitude within a few ns. An .ic on the tank nodes would instead start the inductors with
* the current that the forced voltage drives through their 2 Ohm.
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn
foreach code 0 1 2 3 4 5 6 7
  foreach tuning 0.3 0.4 0.5 0.75 1.0 1.2
    alterparam band=$code
    alterparam vtune_v=$tuning
    reset
    tran 2p 8n 0 2p
    wrdata tune_{$code}_{$tuning}.dat v(xdut.outp) v(xdut.outn)
    destroy all
  end
end
.endc
.end
