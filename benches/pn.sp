* NESVO pn: Leeson estimate from .noise of the biased core, tank loss from AC, amplitude from transient
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=3 vtune_v=0.75 enable=1
vdd vdd 0 {vdd}
ven ens 0 {enable*vdd}

* AC test current; it carries no noise, and .noise takes its gain from it
itest xdut.outn xdut.outp dc 0 ac 1
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

* Bench probes on the tank bias: small DC currents that move VLO and VMID by about 10 mV for
* their frequency sensitivity. VLO sits behind about 260 kOhm and VMID behind its PFET diode.
.param ilo=0 imid=0
iplo 0 xdut.vlo dc {ilo}
ipmid 0 xdut.vmid dc {imid}

.ic v(xdiv.qm)={vdd} v(xdiv.qmb)={vdd-0.4}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn xdut.vlo xdut.vmid

* band whose running frequency at 0.75 V lies nearest 3.2 GHz, chosen on a short kicked
* transient, because the running frequency lies about 7 % above the small-signal resonance
* (3.48 against 3.22 GHz in band 000 at tt)
set best = -1
set bestdiff = 1e12
foreach code 0 1 2 3 4 5 6 7
  alterparam band=$code
  reset
  tran 2p 7n 0 2p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran tfirst when vd=0 rise=8
  meas tran tlast when vd=0 rise=14
  let distance = abs(6 / (tlast - tfirst) - 3.2e9)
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
destroy all

* noise of the tank bias at 1 MHz, which reaches the tank as FM
noise v(xdut.vlo) itest lin 1 1meg 1meg 1
setplot noise1
wrdata pn_noise_vlo.dat onoise_spectrum
destroy all
noise v(xdut.vmid) itest lin 1 1meg 1meg 1
setplot noise1
wrdata pn_noise_vmid.dat onoise_spectrum
destroy all

* frequency against VLO and VMID, each moved both ways
alterparam ilo=40n
alterparam imid=0
reset
op
wrdata pn_bias_lo_up.dat v(xdut.vlo) v(xdut.vmid)
destroy all
tran 2p 12n 0 2p
wrdata pn_tran_lo_up.dat v(xdut.outp) v(xdut.outn)
destroy all
alterparam ilo=-40n
alterparam imid=0
reset
op
wrdata pn_bias_lo_down.dat v(xdut.vlo) v(xdut.vmid)
destroy all
tran 2p 12n 0 2p
wrdata pn_tran_lo_down.dat v(xdut.outp) v(xdut.outn)
destroy all
alterparam ilo=0
alterparam imid=5u
reset
op
wrdata pn_bias_mid_up.dat v(xdut.vlo) v(xdut.vmid)
destroy all
tran 2p 12n 0 2p
wrdata pn_tran_mid_up.dat v(xdut.outp) v(xdut.outn)
destroy all
alterparam ilo=0
alterparam imid=-5u
reset
op
wrdata pn_bias_mid_down.dat v(xdut.vlo) v(xdut.vmid)
destroy all
tran 2p 12n 0 2p
wrdata pn_tran_mid_down.dat v(xdut.outp) v(xdut.outn)
destroy all
.endc
.end
