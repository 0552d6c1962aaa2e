# Timing, power and area of the routed sequencer

read_db $::env(ODB)

define_corners slow fast typ
foreach corner {slow fast typ} {
    set key "[string toupper $corner]_LIB_FILES"
    foreach lib $::env($key) {
        read_liberty -corner $corner $lib
    }
}

set ::clock_tree_built 1
read_sdc $::env(KEMPAS_SDC)

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
foreach corner {slow fast typ} {
    read_spef -corner $corner $::env(SPEF)
}

foreach corner {slow fast} {
    puts "setup_slack_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "hold_slack_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
check_setup -unconstrained_endpoints -generated_clocks -loops

# Power at 160 MHz, typical corner
# The gated clocks make the power depend on how often each enable is high, so
# the activity comes from the routed netlist's own simulation in steady
# conversion (flow/activity.sv). Inputs left out of the dump toggle in one
# cycle in ten.
set_power_activity -input -activity 0.1
read_vcd -scope activity/dut $::env(VCD)
report_activity_annotation
report_power -scene typ

report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
