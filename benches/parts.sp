* NESVO parts: start-up ratio of the whole core and of its parts
* The cross-coupled path alone loses C1; the Colpitts path alone loses Cc, which leaves the
* cross-coupled gates at VGX and so moves the resonance up. The last case shorts the coupling
* inductors. Lowest band at 0.3 V.
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=7 vtune_v=0.3 enable=1
vdd vdd 0 {vdd}
ven ens 0 {enable*vdd}
itest xdut.outn xdut.outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach enable 1 0
  alterparam enable=$enable

  reset
  ac lin 801 2e9 6e9
  let y = 1/(v(xdut.outp)-v(xdut.outn))
  wrdata parts_whole_{$enable}.dat y
  destroy all

  reset
  alter c.xdut.xcore.xpairs.xc1p.c1 = 1e-18
  alter c.xdut.xcore.xpairs.xc1n.c1 = 1e-18
  ac lin 801 2e9 6e9
  let y = 1/(v(xdut.outp)-v(xdut.outn))
  wrdata parts_cross_{$enable}.dat y
  destroy all

  reset
  alter c.xdut.xcore.xpairs.xccp.c1 = 1e-18
  alter c.xdut.xcore.xpairs.xccn.c1 = 1e-18
  ac lin 801 2e9 6e9
  let y = 1/(v(xdut.outp)-v(xdut.outn))
  wrdata parts_colpitts_{$enable}.dat y
  destroy all

  reset
  alter l.xdut.xlc1.l1 = 1e-15
  alter l.xdut.xlc2.l1 = 1e-15
  ac lin 801 2e9 6e9
  let y = 1/(v(xdut.outp)-v(xdut.outn))
  wrdata parts_shorted_lc_{$enable}.dat y
  destroy all
end
.endc
.end
