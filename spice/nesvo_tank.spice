* NESVO tank: inversion-mode varactors and the 3-bit MIM bank

.subckt nesvo_tank outp outn vtune b2 b1 b0 vdd vss

* varactors, n-well and diffusions at VTUNE, gate held at VSS
xcvp outp gvp sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcvn outn gvn sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xvp vtune gvp vtune vtune sky130_fd_pr__pfet_01v8 w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
xvn vtune gvn vtune vtune sky130_fd_pr__pfet_01v8 w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
xrvp gvp vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xrvn gvn vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* fixed tank capacitance, across the tank
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* band bank, B0 one unit, B1 two, B2 four
xu0 outp outn b0 vdd vss nesvo_bank_unit
xu1a outp outn b1 vdd vss nesvo_bank_unit
xu1b outp outn b1 vdd vss nesvo_bank_unit
xu2a outp outn b2 vdd vss nesvo_bank_unit
xu2b outp outn b2 vdd vss nesvo_bank_unit
xu2c outp outn b2 vdd vss nesvo_bank_unit
xu2d outp outn b2 vdd vss nesvo_bank_unit

* wire loads, estimated
cwvp gvp vss 5f
cwvn gvn vss 5f

.ends nesvo_tank

* one bank unit: a MIM each side and a floating switch between them
.subckt nesvo_bank_unit outp outn bit vdd vss

* bit buffer; the switch nodes sit at VDD when off so the junctions stay reversed
xinv1p bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p on bitb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n on bitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcp outp np sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xcn outn nn sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3

* switch, Q near 40 at 3.2 GHz and 1.5 V
xsw np on nn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=23.2 ps=23.2

* switch node bias
xrbp np bitb vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn nn bitb vss sky130_fd_pr__res_high_po w=0.35 l=20

* wire loads, estimated
cwnp np vss 3f
cwnn nn vss 3f

.ends nesvo_bank_unit
