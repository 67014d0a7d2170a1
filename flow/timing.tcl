set results $::env(BIST_RESULTS)
set corners [dict keys $::env(BIST_CORNERS)]

define_corners {*}$corners
dict for {corner lib} $::env(BIST_CORNERS) {
    read_liberty -corner $corner $lib
}
read_db $results/6_final.odb
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}
if {[info exists ::env(BIST_PERIOD_NS)]} {
    set bist_period_ns $::env(BIST_PERIOD_NS)
    set bist_access_ns $::env(BIST_ACCESS_NS)
}
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]

# the SDC sets these too; they are repeated so that a change there cannot drop them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup"
check_setup -verbose

foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        puts "slack $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    }
}

puts "antennas"
check_antennas

puts "area"
report_design_area
report_cell_usage

foreach corner $corners {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 3
    }
}
