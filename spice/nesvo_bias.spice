* NESVO gate and body bias

.subckt nesvo_bias vg vgx pw vbn vdd vss

* Colpitts gate bias, VG at 0.96 VDD
xrvg1 vdd vg vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 7.2k, wide for ratio accuracy
xrvg2 vg vss vss sky130_fd_pr__res_high_po w=1.41 l=720 $ 24 times the top leg, 10 uA at 1.8 V
xcvg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, ten times the 0.3 pF of gates
xcvg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cross-coupled gate bias, VGX at 0.75 VDD
xrvx1 vdd vgx vss sky130_fd_pr__res_high_po w=0.69 l=47 $ 22k, 19 uA at 1.8 V
xrvx2 vgx vss vss sky130_fd_pr__res_high_po w=0.69 l=141.5 $ three times the top leg
xcvx vgx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF behind the pairs' gate resistors

* M3 replica
* A narrow finger at M3's current density, gate at VG, drain at VDD and its own p-well on the
* follower output, so its source sits where SP sits with the tail on, whether EN is high or low.
xmrep vdd vg rs pwf sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ 89 uA, M3 over 27
xmrsink rs vbn vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=0.5 nf=2 ad=2.233 as=4.466 pd=16.98 ps=33.96 $ 96 uA: the replica and the divider's bottom leg; follows the core tail's 93 units

* follower current sources
* One 12.5 uA unit from the IBIAS mirror sets the PMOS gate of both sources, so the follower
* and its copy run at the same current density at every supply and res corner.
xmpbias_n pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12.5 uA, the same unit as xmfsink
xmpbias_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ W/L of 16, so the sources need only 0.14 to 0.21 V of VDSAT

* follower reference divider, VDD to the replica source
* The top leg carries VDD-VG+VGS3 less the shift, so the shift falls as VGS3 does with
* temperature, which keeps the hot well current down.
xrfg1 vdd ref vss sky130_fd_pr__res_high_po w=1.41 l=51 $ top leg, 12.0k
xrfg2 ref rs vss sky130_fd_pr__res_high_po w=1.41 l=24 $ bottom leg, 5.6k, 0.32 of the divider; trimmed for the hot well current at ff_hot
* xmrefsrc puts the copy's current back into ref, so the divider carries none of it. Drawn
* from the divider, that current lowered the tap by about 55 to 68 mV, the more at res high.
xmrefsrc ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 12.5 uA, matches xmfsink
* xmlvl copies the follower at its current density, so fg sits one follower VSG under ref.
xmlvl ref fg fg ref sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmfsink fg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12.5 uA
xcfg fg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* body-bias follower
xmpwsrc pwf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 25 uA for twice the copy's width, with at least 0.47 V across it
xmpw vss fg pwf pwf sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ n-well tied to its source
xcpwf pwf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* well strap
* The core's p-well is fed through this one resistor, so the well current can be read from it.
xrstrap pwf pw vss sky130_fd_pr__res_high_po w=5.73 l=1 $ about 190 Ohm
xcpw pw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ outweighs the well cap to VDD on a supply step

* wire loads, estimated
cwvg vg vss 20f
cwvgx vgx vss 20f
cwfg fg vss 5f
cwpbias pbias vss 5f
cwpw pw vss 20f

.ends nesvo_bias
