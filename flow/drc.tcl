# Set by flow/report.py: REPORT_ODB, REPORT_OUT
set out $::env(REPORT_OUT)

# The detailed router's own check of the final design
read_db $::env(REPORT_ODB)
drt::check_drc -output_file $out/drc.rpt

# The checker's markers, counted apart from its report file
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    error "check_drc left no DRC marker category"
}
set markers [open $out/markers.rpt w]
puts $markers "drc_markers = [$category getMarkerCount]"
close $markers
