* NESVO CML clock buffer
.subckt nesvo_buffer inp inn outp outn vbn vcb vdd vss

* input coupling
* Small 0.1 pF couplers hold the load on each tank node to about 25 fF.
xccp inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* gate bias, about 0.5 V under VDD
xrtop vdd gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=22
xrbot gate_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=66
xcbias gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgp gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=19
xrgn gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=19

* differential pair and loads
xmp outn gate_p common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn outp gate_n common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.4
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.4

* tail, 30 units of the tail mirror
* Sized for about 500 mV at ff_hot and 1.5 V against the 400 mV limit; the rest of the current
* went to the core tail.
xmtail_c common vcb tail_mid vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98
xmtail tail_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98

* wire loads, estimated
cwire_inp inp vss 5f
cwire_inn inn vss 5f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
cwire_common common vss 10f
.ends nesvo_buffer
