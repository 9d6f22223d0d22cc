# Set by flow/report.py: REPORT_ODB, REPORT_LIB (this corner's only), REPORT_SDC, REPORT_RCX_RULES, REPORT_OUT
set out $::env(REPORT_OUT)

# Design and constraints
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
write_sdc $out/read.sdc

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX_RULES)
write_spef $out/cal_fsm.spef
read_spef $out/cal_fsm.spef

# Unannotated drivers and their loads
# The clock tree's dummy load cells drive no net, so they are listed with no loads.
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
set block [ord::get_db_block]
set f [open $out/annotation.rpt]
set annotation [read $f]
close $f
set drivers [open $out/unannotated.rpt w]
foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} {
        continue
    }
    set iterm [$block findITerm $pin]
    if {$iterm ne "NULL"} {
        set net [$iterm getNet]
    } else {
        set bterm [$block findBTerm $pin]
        if {$bterm eq "NULL"} {
            error "unannotated driver $pin is neither a pin nor a port"
        }
        set net [$bterm getNet]
    }
    set loads 0
    if {$net ne "NULL"} {
        set loads [expr {[llength [$net getITerms]] + [llength [$net getBTerms]] - 1}]
    }
    puts $drivers "$pin loads $loads"
}
close $drivers

# Constraints
check_setup -verbose > $out/check_setup.rpt

# Slack at every end point, recovery and removal included
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 > $out/setup_end.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 > $out/hold_end.rpt
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt

# Worst paths in full
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/setup_path.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/hold_path.rpt

set done [open $out/done w]
close $done
