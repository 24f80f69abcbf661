* two-level netlist for the device-voltage tests
.subckt pair_top out_a out_b bias vdd vss
xleft out_a bias mid vss half_cell
+ flavour=1
xright out_b bias mid vss half_cell
xtail mid vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ current source
xcap out_a out_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair_top

.subckt half_cell drain gate source body
* the device and a resistor that the walk skips
xm drain gate source body sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr drain inner body sky130_fd_pr__res_high_po w=0.35 l=2
xp inner gate drain drain sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends half_cell
