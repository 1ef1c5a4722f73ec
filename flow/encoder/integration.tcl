foreach name {ENCODER_CORNER ENCODER_LIB ENCODER_ODB ENCODER_SDC ENCODER_RCX ENCODER_OUT ENCODER_ACTIVITY} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set corner $::env(ENCODER_CORNER)
set out $::env(ENCODER_OUT)

read_liberty $::env(ENCODER_LIB)
read_db $::env(ENCODER_ODB)
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(ENCODER_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# slacks and the clk pin to code pin delay, latest and earliest
foreach {check sense} {setup max hold min} {
    set slack [worst_slack -$sense]
    if {abs($slack) > 1e6} {
        error "no $check path at $corner"
    }
    puts "worst $check slack $corner [format %.4f $slack]"
    set ends [find_timing_paths -to [get_ports code*] -path_delay $sense -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no path to code at $corner"
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    puts "code arrival $sense $corner [format %.4f [get_property $last arrival]]"
}

# pd to code through the registers' asynchronous clear, which timing leaves out unless asked
set sta_preset_clear_arcs_enabled 1
set ends [find_timing_paths -from [get_ports pd] -to [get_ports code*] -unconstrained -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
    error "no path from pd to code at $corner"
}
set last [lindex [get_property [lindex $ends 0] points] end]
puts "code arrival pd $corner [format %.4f [get_property $last arrival]]"
set sta_preset_clear_arcs_enabled 0

# power of each mode, as the total of sta::design_power
# the clock toggles in every mode, since pd gates only the converter's own clock
foreach {mode therm pd} $::env(ENCODER_ACTIVITY) {
    unset_power_activity -input
    set_power_activity -input -activity $therm
    set_power_activity -input_port pd -activity 0 -duty $pd
    set power [sta::design_power [sta::cmd_scene]]
    puts "power $mode $corner [format %.6e [lindex $power 3]]"
}
puts "power leakage $corner [format %.6e [lindex $power 2]]"
