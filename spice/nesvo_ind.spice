* lumped inductor, Q of 10 at 3.2 GHz at 27 C and typical metal
.subckt nesvo_ind a b vss lval=1n

l1 a m {lval}

* series loss in met5, so the coil follows the metal's temperature and res corner
* 10 um wide, 724.55 um per nH: 2.0106 Ohm per nH at tt and 27 C
r1 m b sky130_fd_pr__res_generic_m5 w=10 l={724.55e9*lval}

* winding capacitance to the substrate
c1 a vss 20f
c2 b vss 20f
.ends nesvo_ind
