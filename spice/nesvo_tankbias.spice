* NESVO tank bias: varactor well and bank switch node potentials

.subckt nesvo_tankbias vmid vlo vdd vss

* divider, about 10 uA at 1.8 V
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=162 $ VMID at 0.55 VDD, above the varactor gate's peak at 1.5 V
xrmid vmid vlo vss sky130_fd_pr__res_high_po w=0.69 l=178
xrbot vlo vss vss sky130_fd_pr__res_high_po w=0.69 l=20 $ VLO near 0.1 V at 1.8 V

* filters
* Both taps are held to VSS only, so supply ripple above about 1 MHz stays off the varactor
* wells, which would otherwise turn it into frequency.
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclo vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads, estimated
cwmid vmid vss 20f
cwlo vlo vss 20f
.ends nesvo_tankbias
