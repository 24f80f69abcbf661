* NESVO tank bias: varactor well and bank switch node potentials

.subckt nesvo_tankbias vmid vlo vdd vss

* VMID reference
* A long-channel PFET diode holds VMID near its threshold, so VMID moves about 0.1 V per volt
* of VDD where a divider of VDD moved 0.55 V. The PFET threshold sets VMID at every corner, and
* the slow, hot corner gives the lowest value (about 0.98 V), which bounds the forward bias of
* the varactor diffusions at VTUNE = 1.2 V.
xrfeed vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=60 $ about 24 uA at tt, 12 to 16 uA at the slow corners
xpref vss vss vmid vmid sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ l=2 puts VMID near 1.1 V at tt; wide for weak inversion, where its slope is lowest

* VLO divider, about 0.076 of VMID
xrmid vmid tap vss sky130_fd_pr__res_high_po w=0.35 l=400
xrbot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=32 $ VLO 0.085 V at tt, 0.074 V at ss_hot

* VLO low-pass
* The varactor gates take VLO one for one against VTUNE (about 270 MHz/V mid-band), so the
* divider's thermal noise alone would reach the tank as FM. The series resistor and MIMs put the
* pole near 60 kHz. VLO carries leakage only (a few nA), so the resistor drops under 1 mV.
xrlo tap vlo vss sky130_fd_pr__res_high_po w=0.35 l=260
xclo1 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo2 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo3 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo4 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo5 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo6 vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VMID filter, referred to VSS only, so supply ripple does not reach the wells through it
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads, estimated
cwmid vmid vss 20f
cwlo vlo vss 20f
.ends nesvo_tankbias
