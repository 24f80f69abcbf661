* NESVO drawn core: hybrid pairs, tank and tail

.subckt nesvo_core outp outn sp sn xp xn tail vtune b2 b1 b0 vg vgx pw ibias en vbn vcb vmid vlo vdd vss
xpairs outp_cv outn_cv sp sn xp xn vg vgx pw tail vdd vss nesvo_pairs
xtank outp outn outp_cv outn_cv vtune b2 b1 b0 vmid vlo vdd vss nesvo_tank
xtail tail_mirror ibias en vbn vcb vdd vss nesvo_tail

* TAIL up the axis from the cascode rows to the M1/M2 rows, met4 as drawn
rtail tail_mirror tail sky130_fd_pr__res_generic_m4 w=6 l=24.49
.ends nesvo_core
