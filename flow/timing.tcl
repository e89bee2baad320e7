read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

check_setup -verbose -unconstrained_endpoints
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
