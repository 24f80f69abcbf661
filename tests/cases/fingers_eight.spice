* eight 10 um fingers of one nfet_01v8 in a row, junctions as Magic gives them
.subckt eight d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.65 ps=10.33 w=10 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X5 s g d b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=0.15
X6 d g s b sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=0 ps=0 w=10 l=0.15
X7 s g d b sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15
.ends
