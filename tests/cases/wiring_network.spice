* metal resistor network for the wiring resistance tests
.subckt core outp outn tail vtune vmid vss
R0 outp p1 sky130_fd_pr__res_generic_m5 w=20 l=40
R1 p1 xpairs_p2 sky130_fd_pr__res_generic_m5 w=20 l=40
R2 p3 outp sky130_fd_pr__res_generic_m5 w=20 l=60
R3 outn n3 sky130_fd_pr__res_generic_m5 w=20 l=60
R4 outn n1 sky130_fd_pr__res_generic_m5 w=20 l=40
R5 n1 xtank_n2 sky130_fd_pr__res_generic_m5 w=20 l=80
R6 xtank_vtune_p vtune sky130_fd_pr__res_generic_m4 w=2 l=4
R7 vtune xtank_vtune_n sky130_fd_pr__res_generic_m4 w=2 l=8
R8 xtank_vmid_p vmid sky130_fd_pr__res_generic_m4 w=2 l=2
R9 vmid xtank_vmid_n sky130_fd_pr__res_generic_m4 w=2 l=2
R10 tail_mirror tail sky130_fd_pr__res_generic_m4 w=6 l=60
R11 tail tail_mirror sky130_fd_pr__res_generic_m4 w=6
+ l=60
X0 xpairs_p2 vg sp pw sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 p3 n3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 outp vss 1e-15
Rfloat0 net_body 0 1e15
.ends core
