# Routed timing at one corner

# Load the routed design at this corner alone
read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_ODB)
read_spef $::env(LOGIC_SPEF)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)

# Report the worst paths of each group
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $::env(LOGIC_PATHS)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $::env(LOGIC_PATHS)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(LOGIC_PATHS)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Sum the late and the early clock latency at every register
proc latency_sums {} {
    sta::worst_slack_cmd max
    sta::worst_slack_cmd min
    set sums {max 0.0 min 0.0}
    foreach pin [sta::all_registers -clock_pins] {
        set vertex [lindex [$pin vertices] 0]
        foreach side {max min} {
            set path [sta::vertex_worst_arrival_path $vertex $side]
            if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) \(clock prop\)} [$path tag] -> clock mark]} {
                error "[get_full_name $pin] has no propagated clock"
            }
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
            set latency [expr {[$path arrival] - [[sta::find_clock $clock] time $edge]}]
            dict set sums $side [expr {[dict get $sums $side] + $latency}]
        }
    }
    return [list [dict get $sums max] [dict get $sums min]]
}

# Read the derate back from the tree's latencies with and without it
lassign [latency_sums] late early
unset_timing_derate
lassign [latency_sums] late_plain early_plain
if {$late_plain <= 0.0 || $early_plain <= 0.0} {
    error "no clock latency at the registers"
}
puts [format "late_derate = %.6f" [expr {$late / $late_plain}]]
puts [format "early_derate = %.6f" [expr {$early / $early_plain}]]

# Check antennas on the routed nets
check_antennas
