# The detailed router's design-rule check on the decoder's final layout (6_final.odb, after the
# filler cells): writes its violations to FLOW_DRC_REPORT, in the format of the router's own
# report (one "violation type:" entry each).  Run by flow/run.sh.
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
if {![file exists $::env(FLOW_DRC_REPORT)]} { error "check_drc wrote no report" }
