* NESVO top level: drawn core, inductors, body bias and CML buffer

.subckt nesvo vdd vss vtune b2 b1 b0 ibias en ckp ckn
xcore outp outn sp sn xp xn tail vtune b2 b1 b0 vg vgx pw ibias en vbn vcb vmid vlo vdd vss nesvo_core

* tank inductors, 1.18 nH each side for start-up margin at the same Q
xlt1 vdd outp vss nesvo_ind lval=1.18n
xlt2 vdd outn vss nesvo_ind lval=1.18n

* coupling inductors between the pairs
xlc1 sp xp vss nesvo_ind lval=0.4n
xlc2 sn xn vss nesvo_ind lval=0.4n

xbias vg vgx pw vbn vdd vss nesvo_bias
xtankbias vmid vlo vdd vss nesvo_tankbias
xbuf outp outn ckp ckn vbn vcb vdd vss nesvo_buffer

* p-well to deep n-well junctions of the core, estimated: about 600 um2 (PW) and 900 um2 (TAIL)
* The kit's pw2dn diode carries about 1e-12 Ohm of series resistance at these areas and
* corrupts the solution, so we carry its reverse-bias capacitance instead. These stay outside
* the drawn core, whose extraction has no well junctions.
cjpw pw vdd 190f
cjtw tail vdd 250f
.ends nesvo
