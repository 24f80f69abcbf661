* NESVO gm: small-signal admittance of the biased core against the tank loss, lowest band
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=7 vtune_v=0.3 enable=1
vdd vdd 0 {vdd}
ven ens 0 {enable*vdd}

* differential test current into the tank
itest xdut.outn xdut.outp dc 0 ac 1

* the same between the pairs, for the mode that the coupling inductors set
itestx xdut.xn xdut.xp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn xdut.xp xdut.xn xdut.xlt1.m l.xdut.xlt1.l1#branch

* tank coil resistance at this run's temperature and corner, from its DC drop
op
let coil = (v(xdut.xlt1.m) - v(xdut.outp)) / i(l.xdut.xlt1.l1)
echo "coil_ohm = $&coil"
destroy all

foreach tuning 0.3 1.2
  foreach enable 1 0
    alterparam vtune_v=$tuning
    alterparam enable=$enable
    reset
    ac lin 501 2e9 4.5e9
    let y = 1/(v(xdut.outp)-v(xdut.outn))
    wrdata gm_{$tuning}_{$enable}.dat y
    alter itest acmag=0
    alter itestx acmag=1
    ac lin 561 4.5e9 32.5e9
    let y = 1/(v(xdut.xp)-v(xdut.xn))
    wrdata gm_lc_{$tuning}_{$enable}.dat y
    destroy all
  end
end
.endc
.end
