* NESVO tank: inversion-mode varactors and the 3-bit MIM bank

.subckt nesvo_tank outp outn outp_cv outn_cv vtune b2 b1 b0 vmid vlo vdd vss

* tank wiring, the met5 bus from the coil ports to the couplers' taps and up the bank
* Segments as drawn between taps. The ports sit just above the couplers, where the bank and the
* rest of the tank carry about the same capacitance.
rp_cv outp outp_cv sky130_fd_pr__res_generic_m5 w=26 l=21.4
rp_u0 outp outp_u0 sky130_fd_pr__res_generic_m5 w=26 l=56.74
rp_u1 outp_u0 outp_u1 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rp_u2 outp_u1 outp_u2 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rp_u3 outp_u2 outp_u3 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rp_u4 outp_u3 outp_u4 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rp_u5 outp_u4 outp_u5 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rp_u6 outp_u5 outp_u6 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_cv outn outn_cv sky130_fd_pr__res_generic_m5 w=26 l=21.4
rn_u0 outn outn_u0 sky130_fd_pr__res_generic_m5 w=26 l=56.74
rn_u1 outn_u0 outn_u1 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_u2 outn_u1 outn_u2 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_u3 outn_u2 outn_u3 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_u4 outn_u3 outn_u4 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_u5 outn_u4 outn_u5 sky130_fd_pr__res_generic_m5 w=26 l=7.05
rn_u6 outn_u5 outn_u6 sky130_fd_pr__res_generic_m5 w=26 l=7.05

* varactor strap, met4 across the axis from the ports in its middle to each array, as drawn
rvtune_p vtune vtune_p sky130_fd_pr__res_generic_m4 w=2 l=4.3
rvtune_n vtune vtune_n sky130_fd_pr__res_generic_m4 w=2 l=4.3
rvmid_p vmid vmid_p sky130_fd_pr__res_generic_m4 w=2 l=1.5
rvmid_n vmid vmid_n sky130_fd_pr__res_generic_m4 w=2 l=1.5

* varactors
* Diffusions at VTUNE, n-well at VMID, gate held at VLO through its resistor. The well sits
* above the gate's peak, so the device never accumulates. We use the shortest channel because
* its lower threshold puts the middle of the change near 0.75 V with the gate this low, which
* a longer one would need a gate bias below VSS for.
xcvp outp_cv gvp sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, four times the varactor's largest
xcvn outn_cv gvn sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xvp vtune_p gvp vtune_p vmid_p sky130_fd_pr__pfet_01v8 w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02 $ span over 1.6 bank steps in the lowest band at ss_hot
xvn vtune_n gvn vtune_n vmid_n sky130_fd_pr__pfet_01v8 w=680 l=0.15 nf=136 ad=98.6 as=100.05 pd=719.44 ps=730.02
xrvp gvp vlo vss sky130_fd_pr__res_high_po w=0.35 l=20
xrvn gvn vlo vss sky130_fd_pr__res_high_po w=0.35 l=20

* No fixed capacitor across the tank. The last one (3 um a side) left the top of the range at
* 3.458 GHz at the fs_hot_lv_high crossing, under the 2 % aim, once the wiring's capacitance
* reached the tank.

* bit drivers, one per bit
xd0 b0 on0 bias0 vmid vlo vdd vss nesvo_bank_driver
xd1 b1 on1 bias1 vmid vlo vdd vss nesvo_bank_driver
xd2 b2 on2 bias2 vmid vlo vdd vss nesvo_bank_driver

* band bank, B0 one unit, B1 two, B2 four
xu0 outp_u0 outn_u0 on0 bias0 vss nesvo_bank_unit
xu1a outp_u1 outn_u1 on1 bias1 vss nesvo_bank_unit
xu1b outp_u2 outn_u2 on1 bias1 vss nesvo_bank_unit
xu2a outp_u3 outn_u3 on2 bias2 vss nesvo_bank_unit
xu2b outp_u4 outn_u4 on2 bias2 vss nesvo_bank_unit
xu2c outp_u5 outn_u5 on2 bias2 vss nesvo_bank_unit
xu2d outp_u6 outn_u6 on2 bias2 vss nesvo_bank_unit
.ends nesvo_tank

* switch gate and switch node bias for one bit
* The node bias is VLO when the bit is on, so the switch channel sits 0.1 V above VSS, and
* VMID when it is off, so the off nodes swing inside the rails with their junctions reversed.
.subckt nesvo_bank_driver bit on bias vmid vlo vdd vss

* gate buffer
xinv1p bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p on bitb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv2n on bitb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The tank's even harmonic reaches the switch gates through their overlap, and at 1.95 V its
* ripple would take a gate past 2.0 V against VSS. The MIMs hold the gate and node bias still.
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* node bias, an inverter between VMID and VLO; its load is leakage only
xbiasp bias on vmid vmid sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasn bias on vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nesvo_bank_driver

* one bank unit: a MIM each side and a floating switch between them
.subckt nesvo_bank_unit outp outn on bias vss

xcp outp np sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ bank step of about 0.15 pF a side
xcn outn nn sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* switch, wide for the lowest band's start-up at ss_hot, where all seven are on
* Two halves with drain and source traded, drawn mirrored, so NP and NN carry equal junctions and
* a common-mode step reaches both alike.
xswp np on nn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xswn nn on np vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* switch node bias
xrbp np bias vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn nn bias vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends nesvo_bank_unit
