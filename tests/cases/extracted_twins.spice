* varactor arrays as Magic writes them: the node's whole junction on one finger
.subckt twins vtune gvp gvn gx vmid vdd
X0 vtune gvn vtune vmid sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=460 ps=2984 w=5 l=0.15
X1 vtune gvn vtune vmid sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=0 ps=0 w=5 l=0.15
X2 vtune gvp vtune vmid sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=0 ps=0 w=5 l=0.15
X3 vtune gvp vtune vmid sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=0 ps=0 w=5 l=0.15
X4 vtune gx vtune vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=40 ps=30 w=5 l=0.15
X5 vtune gx vtune vmid sky130_fd_pr__pfet_01v8 ad=0.8 pd=5 as=20 ps=10 w=3 l=0.15
.ends
