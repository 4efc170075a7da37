# Antennas are repaired on the global routes 50 % inside the rule. The detailed routes differ
# (a reset fanout net rose from 72 % of the met3 limit to 107 %), and a diode added after
# detailed routing costs the router a second pass.
repair_antennas -iterations 5 -ratio_margin 50
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
