* strip2, extracted by Magic: a met4 strip of two marked segments a-b-c, crossed by a marked met5 segment d-e
.subckt strip2 a b c d e
R0 a b sky130_fd_pr__res_generic_m4 w=2 l=20
R1 b c sky130_fd_pr__res_generic_m4 w=2 l=20
R2 e d sky130_fd_pr__res_generic_m5 w=3.2 l=30
Cw0 a net_n2_345_n11_79_m5 5.7e-18
Cw1 a untied_substrate 5.2436e-16
Cw2 b untied_substrate 9.02e-16
Cw3 c untied_substrate 5.2436e-16
Cw4 d untied_substrate 6.1394e-16
Cw5 e untied_substrate 6.1394e-16
Cw6 net_22_655_3_21_m4 untied_substrate 1.804e-15
Cw7 net_n2_345_n11_79_m5 net_n7_345_3_21_m4 1.02684e-15
Cw8 net_n2_345_n11_79_m5 untied_substrate 2.81902e-15
Cw9 net_n7_345_3_21_m4 untied_substrate 1.804e-15
Rfloat0 net_22_655_3_21_m4 0 1e15
Rfloat1 net_n2_345_n11_79_m5 0 1e15
Rfloat2 net_n7_345_3_21_m4 0 1e15
Rfloat3 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends strip2
