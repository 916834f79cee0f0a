# ------------------------------------------------------------------------------
# antenna.tcl                 Antenna margin after global routing
# ------------------------------------------------------------------------------

# Detailed routes run longer than their global estimates, and each antenna
# repair after detailed routing costs a further routing call with its own pin
# access. Diodes placed with a margin here leave one such call instead of three.
repair_antennas -ratio_margin 20 -iterations 3
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
