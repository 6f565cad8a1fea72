# ----------------------------------------------------------------------------
# timing.tcl: routed sequencer timed at one Liberty corner
# ----------------------------------------------------------------------------

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_RCX_RULES FLOW_SPEF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
}

# ---------------------------------------------------------------- design

read_liberty $env(FLOW_LIBERTY)
read_db      $env(FLOW_ODB)
read_sdc     $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The derates are set again here so that the figures keep them whatever the
# SDC says.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- parasitics

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RCX_RULES)
write_spef $env(FLOW_SPEF)
read_spef  $env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# ---------------------------------------------------------------- slack

# Setup includes recovery at the reset pins, and hold includes removal.
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
