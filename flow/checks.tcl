read_db $::env(CHECK_ODB)

# Fill cells and metal fill go in after detailed routing, so the router's checker runs again on the final block.
drt::check_drc -output_file $::env(CHECK_REPORT)
check_antennas
