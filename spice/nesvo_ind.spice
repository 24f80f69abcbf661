* lumped inductor
.subckt nesvo_ind a b vss lval=1n
l1 a m {lval}
r1 m b {6.2832*3.2e9*lval/10}
c1 a vss 20f
c2 b vss 20f
.ends nesvo_ind
