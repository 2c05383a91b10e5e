# calctl: the routed design at one corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb

# the SDC before the parasitics: a load set after read_spef is timed wrongly
set ::clock_tree_built 1
source $::env(CONSTRAINTS)
read_spef $::env(RESULTS)/6_final.spef
set_cmd_units -time ns -capacitance pF

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas

# for the reader
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
