* NESVO CML divide-by-two, stand-in for the first PLL divider
.subckt nesvo_div2 ckp ckn qp qn vdd vss

* tail reference, about 0.1 mA at 1.8 V
* The lower resistor lifts ck_bias above the diode by about 0.3 V, so the clock pair keeps its
* headroom as the NMOS threshold moves over the corners.
xrref vdd ck_bias vss sky130_fd_pr__res_high_po w=0.35 l=5
xrshift ck_bias ref vss sky130_fd_pr__res_high_po w=0.35 l=3
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* clock coupling and bias
* The buffer output sits 0.3 V under VDD, too high for a clock pair stacked under the data
* pairs, so the clocks are AC-coupled and re-biased.
xcckbias ck_bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccp ckp clock_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xccn ckn clock_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrckp ck_bias clock_p vss sky130_fd_pr__res_high_po w=0.35 l=19
xrckn ck_bias clock_n vss sky130_fd_pr__res_high_po w=0.35 l=19

* master latch, transparent while ckp is high
xmm_tail tail_m ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmm_ckd data_m clock_p tail_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmm_ckh hold_m clock_n tail_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmm_dp qmb qn data_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmm_dn qm qp data_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmm_hp qmb qm hold_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmm_hn qm qmb hold_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrm_p vdd qm vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrm_n vdd qmb vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* slave latch, transparent while ckn is high
xms_tail tail_s ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xms_ckd data_s clock_n tail_s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xms_ckh hold_s clock_p tail_s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xms_dp qn qm data_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xms_dn qp qmb data_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xms_hp qn qp hold_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xms_hn qp qn hold_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrs_p vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrs_n vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* wire loads, estimated
cwire_ckp ckp vss 10f
cwire_ckn ckn vss 10f
cwire_qm qm vss 5f
cwire_qmb qmb vss 5f
cwire_qp qp vss 8f
cwire_qn qn vss 8f
.ends nesvo_div2
