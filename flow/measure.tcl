# ------------------------------------------------------------------------------
# measure.tcl  Timing, routing DRC and antennas of the final database
# ------------------------------------------------------------------------------

# One corner's Liberty a session, so that no clock latency mixes corners.
read_db      $::env(LLACLK_ODB)
foreach library $::env(LLACLK_LIBERTY) {
    read_liberty $library
}
read_sdc     $::env(LLACLK_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(LLACLK_SPEF)

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# The router's antenna diodes have a signal pin, but the flow leaves them out
# of the final netlist with the taps and fill, by their master's class.
set physical_classes {CORE_ANTENNACELL CORE_WELLTAP CORE_SPACER ENDCAP*}
set cells 0
set physical 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    set signal 0
    foreach terminal [$master getMTerms] {
        if {[$terminal getSigType] ni {POWER GROUND}} {
            set signal 1
            break
        }
    }
    foreach class $physical_classes {
        if {[string match $class [$master getType]]} {
            set signal 0
        }
    }
    if {$signal} { incr cells } else { incr physical }
}
puts "Logic cells: $cells"
puts "Physical-only cells: $physical"

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

puts "Corner: $::env(LLACLK_CORNER)"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
    -loops -generated_clocks
puts "Setup checks complete"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {fanout slew capacitance} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ------------------------------------------------------------------------------
# Routing DRC and antennas
# ------------------------------------------------------------------------------

if {[info exists ::env(LLACLK_DRC_REPORT)]} {
    drt::check_drc -output_file $::env(LLACLK_DRC_REPORT)
    check_antennas -report_file $::env(LLACLK_ANTENNA_REPORT)
}
