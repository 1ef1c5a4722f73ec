foreach name {ENCODER_CORNER ENCODER_LIB ENCODER_ODB ENCODER_SDC ENCODER_RCX ENCODER_OUT} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set corner $::env(ENCODER_CORNER)
set out $::env(ENCODER_OUT)

# one corner in the session
foreach lib $::env(ENCODER_LIB) {
    read_liberty $lib
}
read_db $::env(ENCODER_ODB)
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(ENCODER_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef
report_parasitic_annotation -report_unannotated

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators

# a corner with no timed path has no slack to give
foreach {check sense} {setup max hold min} {
    set slack [worst_slack -$sense]
    if {abs($slack) > 1e6} {
        error "no $check path at $corner"
    }
    puts "worst $check slack $corner [format %.4f $slack]"
}
