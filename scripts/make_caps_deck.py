#!/usr/bin/env python3
"""Writes benches/caps.sp, the capacitance budget deck: one AC run per budget line."""
from pathlib import Path

CASES = [
    ('cross_coupled_gates', ['c.xdut.xcore.xpairs.xccp.c1', 'c.xdut.xcore.xpairs.xccn.c1']),
    ('colpitts_c1', ['c.xdut.xcore.xpairs.xc1p.c1', 'c.xdut.xcore.xpairs.xc1n.c1']),
    ('buffer_input', ['c.xdut.xbuf.xccp.c1', 'c.xdut.xbuf.xccn.c1']),
    ('inductor_shunt', ['c.xdut.xlt1.c2', 'c.xdut.xlt2.c2']),
    ('varactor_min', ['c.xdut.xcore.xtank.xcvp.c1', 'c.xdut.xcore.xtank.xcvn.c1']),
    ('bank_off', ['c.xdut.xcore.xtank.xu0.xcp.c1', 'c.xdut.xcore.xtank.xu0.xcn.c1', 'c.xdut.xcore.xtank.xu1a.xcp.c1', 'c.xdut.xcore.xtank.xu1a.xcn.c1', 'c.xdut.xcore.xtank.xu1b.xcp.c1', 'c.xdut.xcore.xtank.xu1b.xcn.c1', 'c.xdut.xcore.xtank.xu2a.xcp.c1', 'c.xdut.xcore.xtank.xu2a.xcn.c1', 'c.xdut.xcore.xtank.xu2b.xcp.c1', 'c.xdut.xcore.xtank.xu2b.xcn.c1', 'c.xdut.xcore.xtank.xu2c.xcp.c1', 'c.xdut.xcore.xtank.xu2c.xcn.c1', 'c.xdut.xcore.xtank.xu2d.xcp.c1', 'c.xdut.xcore.xtank.xu2d.xcn.c1']),
]

HEAD = """* NESVO caps: tank capacitance per side by budget line, small signal at the DC point, tail on
* Each budget line is the drop in capacitance when its capacitors are set to 1 aF. Written by
* scripts/make_caps_deck.py; edit that script, not this deck.
.include $ROOT/spice/nesvo.spice
.include $ROOT/benches/fixture.sp

.param band=0 vtune_v=0.3
vdd vdd 0 {vdd}
ven ens 0 {vdd}
itest xdut.outn xdut.outp dc 0 ac 1

.control
"""


def measure(name):
    return f"""ac lin 2001 1.5e9 5.5e9
let b = imag(1/(v(xdut.outp)-v(xdut.outn)))
meas ac fres when b=0 rise=1
let side = 1e12/((2*pi*fres)^2*1.18e-9)
echo "{name}_pf = $&side"
destroy all
"""


def deck():
    body = ""
    for band, tuning in ((0, "0.3"), (0, "1.2"), (7, "0.3"), (7, "1.2")):
        label = f"total_band{band}_{tuning.replace('.', 'p')}"
        body += (f"\n* whole tank, band {band} at {tuning} V\nalterparam band={band}\n"
                 f"alterparam vtune_v={tuning}\nreset\n" + measure(label))
    body += "\n* budget lines, highest band at 0.3 V\nalterparam band=0\nalterparam vtune_v=0.3\n"
    for name, elements in CASES:
        body += (f"\n* without {name.replace('_', ' ')}\nreset\n"
                 + "".join(f"alter {element} = 1e-18\n" for element in elements)
                 + measure(f"without_{name}"))
    return HEAD + body + ".endc\n.end\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("benches", "caps.sp").write_text(deck())
