* NESVO core and buffer tail mirror
.subckt nesvo_tail tail ibias en vbn vcb vdd vss

* reference diode, one unit with its cascode
xmcref ibias vcb_bias ref_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmref ref_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrfilter ibias vbn vss sky130_fd_pr__res_high_po w=1.41 l=8

* cascode bias, about 25 uA per branch
xmbias_n pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbias_pd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbias_pm vcb_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-unit replica of the cascode on 9 kOhm, so the mirror drains sit near 0.2 V.
xmbias_c vcb_bias vcb_bias cas_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbias cas_source vss vss sky130_fd_pr__res_high_po w=0.35 l=9

* bias hold capacitors
xcvcb vcb_bias vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcvbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcvbn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcvbn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* enable buffer
* Minimum inverters on purpose: the tail comes on over about 0.5 ns, 1.3 to 2 ns after EN
* rises (ff_hot to tt), where full-size ones took 0.2 ns. That fast step rang the tank's common
* mode by 30 mV, and the last 0.01 to 0.03 fF of asymmetry between the halves turned it into a
* differential seed of 25 to 33 uV before the kick.
* The NMOS halves are long for the same reason: en_b falls through xmen1n, which turns on the
* wide PMOS switch, and at L = 0.15 the redrawn core's ff_hot seed reached 15.7 uV.
xmen1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmen1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen2p en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmen2n en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate switch and pull-down
* Wide transmission gate, PMOS-heavy, because the NMOS half passes about 1 V with under
* 0.5 V of overdrive at 1.5 V.
xmsw_n vcb_bias en_d vcb vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmsw_p vcb_bias en_b vcb vdd sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
xmpull vcb en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge compensation
* The cascode gates take about 0.8 pC from vcb_bias when EN rises, a 10% droop on its hold
* capacitor that the 25 uA branch needs tens of ns to restore. xcgate returns that charge from
* the EN edge. xcdrain cancels the kick the mirror drains give vbn through Cgd as they rise.
xcgate en_d vcb_bias sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcdrain en_b vbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* core tail, 93 units
* Nine units came from the buffer's swing margin, for start-up at ff, 1.5 V and 100 C with the
* tank wiring in. At 99 units the faster growth took the tank seed before the startup bench's
* kick at ff_hot past 10 uV. The finger count must split into the layout's three rows and halves.
xmcore_c tail vcb core_mid vss sky130_fd_pr__nfet_01v8 w=744 l=0.15 nf=186 ad=107.88 as=109.04 pd=797.94 ps=806.52
xmcore core_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=744 l=0.5 nf=186 ad=107.88 as=109.04 pd=797.94 ps=806.52
.ends nesvo_tail
