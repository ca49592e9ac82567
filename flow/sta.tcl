# Sign-off timing of the routed logic at one library corner, that corner alone loaded:
# the final layout, the corner's Liberty, the SDC (with its derate), the router's extracted
# parasitics, propagated clocks. Called by flow/run.py once for each corner; it sets
# MULVANE_ODB, MULVANE_SPEF, MULVANE_SDC, MULVANE_LIBS, MULVANE_OUT.
foreach lib $::env(MULVANE_LIBS) {
    read_liberty $lib
}
read_db $::env(MULVANE_ODB)
read_sdc $::env(MULVANE_SDC)
read_spef $::env(MULVANE_SPEF)
set_propagated_clock [all_clocks]

# the constraints as this session holds them (the derate is read back from here)
write_sdc $::env(MULVANE_OUT).sdc

set f [open $::env(MULVANE_OUT).txt w]
puts $f "setup_slack_ps = [worst_slack -max]"
puts $f "hold_slack_ps = [worst_slack -min]"
close $f

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} > $::env(MULVANE_OUT).setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} > $::env(MULVANE_OUT).hold.rpt
check_setup -verbose > $::env(MULVANE_OUT).check.rpt
