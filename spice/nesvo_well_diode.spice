* Corner factors of the kit's diode_pw2dn_noresistor card, included just before it
* The card reads the ajunction and pjunction factors of the kit's ngspice corner files, which
* the combined library does not define. We take them from the combined library's own p-well to
* deep n-well parameters, so the card gives exactly the capacitance of its pw2dn model at every
* corner and mismatch sample, without the series resistor.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
