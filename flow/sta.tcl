# sign-off timing of the routed band search at one Liberty corner

set corner $::env(NESVO_STA_CORNER)
set results $::env(NESVO_RESULTS)
set report $::env(NESVO_STA_REPORT)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set liberty {
  slow sky130_fd_sc_hd__ss_n40C_1v44.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# Design and parasitics
read_liberty $liberty_dir/$liberty($corner)
read_verilog $results/6_final.v
link_design nesvo_band_search
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
set out [open $report w]
puts $out "corner $corner $liberty($corner)"
close $out
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report

# check_setup lists unclocked registers and unconstrained endpoints, whose paths the worst
# slack would leave out without a word. The report parser fails on any of its warnings.
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -violators >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
