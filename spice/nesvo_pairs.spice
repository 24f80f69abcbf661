* NESVO hybrid core: Colpitts pair stacked on the cross-coupled pair

.subckt nesvo_pairs outp outn sp sn xp xn vg vgx pw tail vdd vss

* tank wiring, the met5 bus from the couplers' taps down to the M3/M4 drains
* Segments as drawn between taps (outp and outn here are the couplers' taps). The bus is 26 um
* wide so that the coil port to the farthest drain stays near 0.13 Ohm at tt.
rp_cc outp outp_cc sky130_fd_pr__res_generic_m5 w=26 l=40.6
rp_c1 outp_cc outp_c1 sky130_fd_pr__res_generic_m5 w=26 l=33.97
rp_m3 outp_c1 outp_m3 sky130_fd_pr__res_generic_m5 w=26 l=23.27
rn_cc outn outn_cc sky130_fd_pr__res_generic_m5 w=26 l=40.6
rn_c1 outn_cc outn_c1 sky130_fd_pr__res_generic_m5 w=26 l=33.97
rn_m3 outn_c1 outn_m3 sky130_fd_pr__res_generic_m5 w=26 l=23.27

* Colpitts pair, isolated p-well PW
* Four two-finger units each (drain, gate, source, gate, drain), so the pair centroids as
* ABBA BAAB and each source junction stays near 15 um2.
xm3 outp_m3 vg sp pw sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=29 as=14.5 pd=104.6 ps=52.3
xm4 outn_m3 vg sn pw sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=8 ad=29 as=14.5 pd=104.6 ps=52.3

* Colpitts feedback, drain to source
xc1p outp_c1 sp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n outn_c1 sn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cross-coupled pair, isolated p-well at TAIL
xm1 xp gp tail tail sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm2 xn gn tail tail sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* gate coupling from the opposite tank node, k near 0.9
xccp outn_cc gp sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xccn outp_cc gn sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* gate bias from VGX
xrgp gp vgx vss sky130_fd_pr__res_high_po w=0.35 l=12
xrgn gn vgx vss sky130_fd_pr__res_high_po w=0.35 l=12
.ends nesvo_pairs
