* NESVO gate and body bias

.subckt nesvo_bias vg vgx pw vdd vss

* Colpitts gate bias, VG at 0.96 VDD
xrvg1 vdd vg vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 7.2k, wide for ratio accuracy
xrvg2 vg vss vss sky130_fd_pr__res_high_po w=1.41 l=720 $ 24 times the top leg, 10 uA at 1.8 V
xcvg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, ten times the 0.3 pF of gates
xcvg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cross-coupled gate bias, VGX at 0.72 VDD
xrvx1 vdd vgx vss sky130_fd_pr__res_high_po w=0.69 l=55 $ 26k, 19 uA at 1.8 V
xrvx2 vgx vss vss sky130_fd_pr__res_high_po w=0.69 l=141.5 $ VGX at 0.72 VDD, so the tail keeps 0.25 V at ss_cold
xcvx vgx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF behind the pairs' gate resistors

* follower gate, 0.345 VDD
xrfg1 vdd fg vss sky130_fd_pr__res_high_po w=0.35 l=120 $ narrow to hold the leg near 10 uA
xrfg2 fg vss vss sky130_fd_pr__res_high_po w=0.35 l=63 $ sets PW, trimmed for VBS 0.2 V at ss_hot
xcfg1 fg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 11 pF in all, keeps the kick through Cgs of xmpw under 4 percent
xcfg2 fg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfg3 fg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfg4 fg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfg5 fg vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ a third to VDD, as in the divider, so fg follows a supply step without a slow tail
xcfg6 fg vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* body-bias follower
xrpw vdd pw vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21k, 18 uA into PW at ss_cold and 34 uA at tt
xmpw vss fg pw pw sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ deep subthreshold for a VSG that falls 2.5 mV/K, n-well tied to PW
xcpw pw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ outweighs the well cap to VDD on a supply step

* wire loads, estimated
cwvg vg vss 20f
cwvgx vgx vss 20f
cwfg fg vss 5f
cwpw pw vss 20f

.ends nesvo_bias
