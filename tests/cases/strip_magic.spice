* the form of Magic's flat netlist, typed for a met4 strip of two marked segments crossed by a marked met5 segment

.subckt flat
R0 label0x label1x sky130_fd_pr__res_generic_m4 w=2 l=20
R1 label1x label2x sky130_fd_pr__res_generic_m4 w=2 l=20
R2 label4x label3x sky130_fd_pr__res_generic_m5 w=3.2 l=30
C0 m5_n469_n2358# label0x 0.0057f
C1 m5_n469_n2358# m4_n1469_642# 1.02684f
C2 label3x VSUBS 0.61394f $ **FLOATING
C3 m5_n469_n2358# VSUBS 2.81902f
C4 label4x VSUBS 0.61394f $ **FLOATING
C5 label2x VSUBS 0.52436f $ **FLOATING
C6 m4_4531_642# VSUBS 1.804f $ **FLOATING
C7 label1x VSUBS 0.902f $ **FLOATING
C8 m4_n1469_642# VSUBS 1.804f
C9 label0x VSUBS 0.52436f $ **FLOATING
.ends
