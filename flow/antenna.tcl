# Antennas are repaired on the global routes 50 % inside the rule. The detailed routes differ
# (a reset fanout net rose from 72 % of the met3 limit to 107 %), and a diode added after
# detailed routing costs the router a second pass.

# A diode is a load, and a fanout net at the limit of 20 went to 21 with one, so the nets are
# split to 16 loads first, which leaves room for four diodes a net.
set_max_fanout 16 [current_design]
global_route -start_incremental
repair_design
detailed_placement
global_route -end_incremental
set_max_fanout 20 [current_design]

repair_antennas -iterations 5 -ratio_margin 50
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
report_check_types -max_fanout -violators
