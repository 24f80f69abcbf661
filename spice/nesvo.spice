* NESVO top level: drawn core, inductors, body bias and CML buffer

.subckt nesvo vdd vss vtune b2 b1 b0 ibias en ckp ckn
xcore outp outn sp sn xp xn vtune b2 b1 b0 vg vgx pw ibias en vbn vcb vdd vss nesvo_core

* tank inductors, 1 nH each side
xlt1 vdd outp vss nesvo_ind lval=1n
xlt2 vdd outn vss nesvo_ind lval=1n

* coupling inductors between the pairs
xlc1 sp xp vss nesvo_ind lval=0.4n
xlc2 sn xn vss nesvo_ind lval=0.4n

xbias vg vgx pw vdd vss nesvo_bias
xbuf outp outn ckp ckn vbn vcb vdd vss nesvo_buffer
.ends nesvo
