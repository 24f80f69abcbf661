* NESVO caps: tank capacitance per side by budget line, small signal at the DC point, tail on
* Each budget line is the drop in capacitance when its capacitors are set to 1 aF. Written by
* scripts/make_caps_deck.py; edit that script, not this deck.
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3
vdd vdd 0 {vdd}
ven ens 0 {vdd}
itest xdut.outn xdut.outp dc 0 ac 1

.control

* whole tank, band 0 at 0.3 V
alterparam band=0
alterparam vtune_v=0.3
reset
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "total_band0_0p3_pf = $&side"
destroy all

* whole tank, band 0 at 1.2 V
alterparam band=0
alterparam vtune_v=1.2
reset
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "total_band0_1p2_pf = $&side"
destroy all

* whole tank, band 7 at 0.3 V
alterparam band=7
alterparam vtune_v=0.3
reset
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "total_band7_0p3_pf = $&side"
destroy all

* whole tank, band 7 at 1.2 V
alterparam band=7
alterparam vtune_v=1.2
reset
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "total_band7_1p2_pf = $&side"
destroy all

* budget lines, highest band at 0.3 V
alterparam band=0
alterparam vtune_v=0.3

* without cross coupled gates
reset
alter c.xdut.xcore.xpairs.xccp.c1 = 1e-18
alter c.xdut.xcore.xpairs.xccn.c1 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_cross_coupled_gates_pf = $&side"
destroy all

* without colpitts c1
reset
alter c.xdut.xcore.xpairs.xc1p.c1 = 1e-18
alter c.xdut.xcore.xpairs.xc1n.c1 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_colpitts_c1_pf = $&side"
destroy all

* without buffer input
reset
alter c.xdut.xbuf.xccp.c1 = 1e-18
alter c.xdut.xbuf.xccn.c1 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_buffer_input_pf = $&side"
destroy all

* without inductor shunt
reset
alter c.xdut.xlt1.c2 = 1e-18
alter c.xdut.xlt2.c2 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_inductor_shunt_pf = $&side"
destroy all

* without varactor min
reset
alter c.xdut.xcore.xtank.xcvp.c1 = 1e-18
alter c.xdut.xcore.xtank.xcvn.c1 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_varactor_min_pf = $&side"
destroy all

* without bank off
reset
alter c.xdut.xcore.xtank.xu0.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu0.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu1a.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu1a.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu1b.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu1b.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2a.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2a.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2b.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2b.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2c.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2c.xcn.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2d.xcp.c1 = 1e-18
alter c.xdut.xcore.xtank.xu2d.xcn.c1 = 1e-18
ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "without_bank_off_pf = $&side"
destroy all
.endc
.end
