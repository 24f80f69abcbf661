* NESVO pn: Leeson estimate from .noise of the biased core, tank loss from AC, amplitude from transient
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=3 vtune_v=0.75 enable=1
vdd vdd 0 {vdd}
ven ens 0 {enable*vdd}

* AC test current; it carries no noise, and .noise takes its gain from it
itest xdut.outn xdut.outp dc 0 ac 1
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn

* band whose small-signal resonance at 0.75 V lies nearest 3.2 GHz
set best = -1
set bestdiff = 1e12
foreach code 0 1 2 3 4 5 6 7
  alterparam band=$code
  reset
  ac lin 251 2e9 4.5e9
  let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
  meas ac fres when b=0 rise=1
  let distance = abs(fres - 3.2e9)
  if distance < $bestdiff
    set bestdiff = "$&distance"
    set best = $code
  end
  destroy all
end
echo "band = $best"
alterparam band=$best

* tank with the tail on and off
foreach enable 1 0
  alterparam enable=$enable
  reset
  ac lin 501 2e9 4.5e9
  let y = 1/(v(xdut.outp)-v(xdut.outn))
  wrdata pn_ac_{$enable}.dat y
  destroy all
end

* noise of the biased core at its resonance
alterparam enable=1
reset
ac lin 501 2e9 4.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
set fnoise = "$&fres"
destroy all
noise v(xdut.outp,xdut.outn) itest lin 1 $fnoise $fnoise 1
setplot noise1
wrdata pn_noise.dat onoise_spectrum onoise_r.xdut.xlt1.r1 onoise_r.xdut.xlt2.r1
destroy all

* amplitude
tran 2p 12n 0 2p
wrdata pn_tran.dat v(xdut.outp) v(xdut.outn)
.endc
.end
