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

* p-well to deep n-well junctions of the core
* Both p-wells sit in the deep n-well at VDD. These diodes stay outside the drawn core, whose
* extraction has no well junctions. We use the kit's card without its series resistor, because
* the pw2dn card's rs corrupts the solution at these areas. Area in um2 and perimeter in um
* are those of the drawn wells, as `make layout` prints them.
.param pw_area=549.9 pw_perim=94.7 tail_area=993.8 tail_perim=127.6
dpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={pw_area} pj={pw_perim}
dtw tail vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={tail_area} pj={tail_perim}
.ends nesvo
