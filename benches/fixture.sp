* NESVO bench fixture: the IP driven through real source impedances, with the CML divider as load
* Each deck sets vdd, en, band and vtune_v; the divider has its own supply so that its
* current stays out of the IP's power.

vddl vddl 0 {vdd}

* bench bias current with a finite output resistance
iib vdd ib 50u
rib vdd ib 1meg

* loop-filter output
vtn vtn 0 {vtune_v}
rtn vtn vtune 1k

* band code drivers
vb2 b2s 0 {vdd*floor(band/4)}
rb2 b2s b2 1k
vb1 b1s 0 {vdd*floor((band-4*floor(band/4))/2)}
rb1 b1s b1 1k
vb0 b0s 0 {vdd*(band-2*floor(band/2))}
rb0 b0s b0 1k

* enable driver
ren ens en 1k

xdut vdd 0 vtune b2 b1 b0 ib en ckp ckn nesvo
xdiv ckp ckn qp qn vddl 0 nesvo_div2
