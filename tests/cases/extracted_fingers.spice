* nesvo_core, extracted by Magic
.subckt core outp outn tail vg vss
X0 outp vg tail vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.4 ps=3
+ w=5 l=0.15
X1 tail vg outp vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.6 ps=4 w=5 l=0.15
X2 outp vg tail vss sky130_fd_pr__nfet_01v8 ad=1.5k pd=2.5k as=0 ps=0 w=5 l=0.15
X3 outp vg tail vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.4 ps=3 w=5 l=0.5
X4 outn vg tail vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.4 ps=3 w=5 l=0.15
C0 outp vss 12.5f
X5 outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
