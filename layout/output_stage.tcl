# Output stage layout

set out_dir [lindex $argv end]

# Both arrays use one column pitch and mirror about the pad strap. Heights are
# given as u, in um outward from the strap's centre line, so the pull-up array
# is drawn at y = u and the pull-down array at y = -u.
set pitch 7.0
set resistor_u 6.0
set switch_u 16.0
set edge_u 25.0

# gate riser channel, right of each switch
set riser_left 3.25
set riser_right 3.75

# gpu_f and gpd_f buses
set bus_low 21.0
set bus_high 21.5

# Metal3 and metal4 are 47 mohm/sq in the kit's Magic tech file. The pad strap
# stacks both layers, 7.2 um each over the resistors' pad contacts, so 20 mA
# peak is 1.4 mA/um and the strap is 0.8 ohm end to end. Legs spread along it
# see about a third of that, 0.6% of 45 ohm, from a pad at one end.
set pad_half 3.6

# The supply straps carry the same 20 mA and stack both layers over the
# switches and gate risers, 11.7 um each, so they add 0.5 ohm end to end.
set supply_low 12.3
set supply_high 24.0

# Columns from left to right, with a dummy resistor column at each end.
# Thermometer legs alternate sides about the half leg, so the legs that are on
# at any code stay centred within one and a half columns.
set left {t16 t14 f t12 f t10 f t8 f t6 f t4 f t2 f t0}
set right {t1 f t3 f t5 f t7 f t9 f t11 f t13 f t15 f}
set columns [concat dummy $left half_a half_b $right dummy]
set count [llength $columns]

# snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# paint one rectangle
proc paint_rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# paint from a column's centre, outward by u
proc column_rect {layer column side x1 u1 x2 u2} {
    global pitch
    set centre [expr {$column * $pitch}]
    paint_rect $layer [expr {$centre + $x1}] [expr {$side * $u1}] [expr {$centre + $x2}] [expr {$side * $u2}]
}

# Magic wants each metal 0.03 um past a via on two opposite sides, so both metals get 0.07 um all round.
proc column_via {via column side x1 u1 x2 u2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal [dict get $metals $via] {
        column_rect $metal $column $side [expr {$x1 - 0.07}] [expr {$u1 - 0.07}] [expr {$x2 + 0.07}] [expr {$u2 + 0.07}]
    }
    column_rect $via $column $side $x1 $u1 $x2 $u2
}

# label a port
proc port_label {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# place a cell by its centre
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Devices

puts "generating the devices"
cellname rename (UNNAMED) output_stage_devices
load output_stage_devices
box 0 0 0 0

# Here w is one finger's width, so the leg switches are 8 x 5 um and 2 x 4.7 um.
set generated {}
foreach {key device arguments} {
    pfet_leg sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 8}
    pfet_half sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 4}
    nfet_leg sky130_fd_pr__nfet_01v8 {w 4.7 l 0.15 nf 2}
    nfet_half sky130_fd_pr__nfet_01v8 {w 4.7 l 0.15 nf 1}
    resistor sky130_fd_pr__res_high_po_0p35 {w 2 l 4.9 wmax 2 viagl 100 viagr 100}
} {
    # The 0p35 generator caps w at 0.35 um unless wmax is raised, and Magic extracts any width as res_high_po.
    set rings [expr {[string match *fet* $key] ? {guard 1 viagt 100 viagb 100} : {guard 1}}]
    magic::gencell sky130::$device $key {*}$arguments {*}$rings
    select cell $key
    dict set generated $key [instance list celldef]
}

load output_stage -silent
box 0 0 0 0

# Switches

# stripe k, from the left, on the generator's 0.48 um pitch
proc stripe_x {fingers k} {
    return [expr {($k - $fingers / 2.0) * 0.48}]
}

# finger j, from the left
proc finger_x {fingers j} {
    return [expr {($j - ($fingers - 1) / 2.0) * 0.48}]
}

# wire one switch's gate, drain, source and guard ring, with its riser out to riser_end
proc wire_switch {column side kind fingers riser_end} {
    global switch_u riser_left riser_right
    if {$kind eq "pfet"} {
        set half_width 2.5
        set gate_gap 0.205
        set ring_gap 0.715
    } else {
        set half_width 2.35
        set gate_gap 0.16
        set ring_gap 0.67
    }
    set gate_low [expr {$half_width + $gate_gap}]
    set gate_high [expr {$gate_low + 0.23}]
    set ring_low [expr {$half_width + $ring_gap}]
    set ring_top [expr {$switch_u + $ring_low + 0.8}]
    set ring_half [expr {max($fingers * 0.24 + 0.1, 0.7)}]
    set outer [stripe_x $fingers $fingers]

    # Gate contacts alternate between the two ends of the fingers, so both ends get a bar.
    set even_start [expr {[finger_x $fingers 0] - 0.145}]
    set odd_start [expr {$fingers > 1 ? [finger_x $fingers 1] - 0.145 : $even_start}]
    set outer_start [expr {$side > 0 ? $odd_start : $even_start}]
    set inner_start [expr {$side > 0 ? $even_start : $odd_start}]
    column_rect metal1 $column $side $outer_start [expr {$switch_u + $gate_low}] $riser_right [expr {$switch_u + $gate_high}]
    column_rect metal1 $column $side $inner_start [expr {$switch_u - $gate_high}] $riser_right [expr {$switch_u - $gate_low}]
    column_rect metal1 $column $side $riser_left [expr {$switch_u - $gate_high}] $riser_right $riser_end

    # strap odd stripes as drain on the inner half
    set drain_reach [expr {$outer - 0.28}]
    column_rect metal2 $column $side -0.75 [expr {$switch_u - $half_width + 0.2}] 0.75 [expr {$switch_u - 0.3}]
    column_rect metal2 $column $side [expr {-$drain_reach}] [expr {$switch_u - 1.3}] $drain_reach [expr {$switch_u - 0.3}]

    # strap even stripes as source on the outer half
    column_rect metal2 $column $side [expr {-$outer - 0.2}] [expr {$switch_u + 0.3}] [expr {$outer + 0.2}] [expr {$switch_u + $half_width - 0.2}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [stripe_x $fingers $k]
        if {$k % 2} {
            column_via via1 $column $side [expr {$x - 0.13}] [expr {$switch_u - 1.3}] [expr {$x + 0.13}] [expr {$switch_u - 0.3}]
        } else {
            column_via via1 $column $side [expr {$x - 0.13}] [expr {$switch_u + 0.3}] [expr {$x + 0.13}] [expr {$switch_u + 1.3}]
        }
    }
    set via_half [expr {max($outer, 0.3)}]
    column_via via2 $column $side [expr {-$via_half}] [expr {$switch_u + 1.5}] $via_half [expr {$switch_u + $half_width - 0.3}]

    # tie the outer side of the guard ring to the supply strap
    column_rect metal1 $column $side [expr {-$ring_half}] [expr {$switch_u + $ring_low}] $ring_half $ring_top
    column_rect metal2 $column $side [expr {-$ring_half}] [expr {$switch_u + $ring_low + 0.05}] $ring_half $ring_top
    column_via via1 $column $side [expr {-$ring_half + 0.05}] [expr {$switch_u + $ring_low + 0.15}] -0.1 [expr {$ring_top - 0.1}]
    column_via via2 $column $side 0.1 [expr {$switch_u + $ring_low + 0.15}] [expr {$ring_half - 0.05}] [expr {$ring_top - 0.1}]
}

# Resistors

# Wire one contact, at 2.395 to 4.5 um from the body's centre on the end given
# by end (1 outward, -1 toward the pad strap).
proc wire_contact {column side end wiring} {
    global resistor_u
    set near [expr {$resistor_u + $end * 2.395}]
    set far [expr {$resistor_u + $end * 4.5}]
    set middle [expr {$resistor_u + $end * 3.45}]
    if {"via1" in $wiring} {
        column_rect metal2 $column $side -0.95 $near 0.95 $far
        column_via via1 $column $side -0.8 [expr {$near + $end * 0.15}] 0.8 [expr {$middle - $end * 0.1}]
    }
    if {"via2" in $wiring} {
        column_via via2 $column $side -0.8 [expr {$middle + $end * 0.1}] 0.8 [expr {$far - $end * 0.15}]
    }
    if {"ring" in $wiring} {
        column_rect metal1 $column $side 0.9 $near 1.5 $far
        column_rect metal1 $column $side -1.5 $near -0.9 $far
    }
}

# place one resistor and join its guard ring to the next column's
proc place_resistor {column side} {
    global pitch resistor_u generated count
    place [dict get $generated resistor] [expr {$column * $pitch}] [expr {$side * $resistor_u}]
    if {$column < $count - 1} {
        column_rect metal1 $column $side 1.6 [expr {$resistor_u - 0.5}] [expr {$pitch - 1.6}] [expr {$resistor_u + 0.5}]
    }
}

# Columns

foreach side {1 -1} {
    set kind [expr {$side > 0 ? "pfet" : "nfet"}]
    set prefix [expr {$side > 0 ? "gpu" : "gpd"}]
    puts "drawing the [expr {$side > 0 ? "pull-up" : "pull-down"}] array"
    for {set column 0} {$column < $count} {incr column} {
        set role [lindex $columns $column]
        set centre [expr {$column * $pitch}]
        place_resistor $column $side

        # join the pull-up and pull-down guard rings across the pad strap
        if {$side > 0} {
            column_rect metal1 $column 1 -1.68 [expr {-$resistor_u + 5.0}] -1.45 [expr {$resistor_u - 5.0}]
        }

        switch $role {
            dummy {
                # Both ends go to the guard ring, so LVS drops the resistor as a shorted dummy.
                wire_contact $column $side 1 ring
                wire_contact $column $side -1 ring
                continue
            }
            half_a {
                # pad contact, and the tap to column half_b on metal3
                wire_contact $column $side -1 {via1 via2}
                wire_contact $column $side 1 {via1 via2}
                column_rect metal3 $column $side -0.95 [expr {$resistor_u + 3.3}] [expr {$pitch + 0.95}] [expr {$resistor_u + 4.5}]
                continue
            }
            half_b {
                wire_contact $column $side 1 {via1 via2}
                wire_contact $column $side -1 via1

                # The inner contact is mid here, so its wire climbs beside the resistor to the switch.
                column_rect metal2 $column $side 0.9 [expr {$resistor_u - 4.35}] 3.4 [expr {$resistor_u - 2.55}]
                column_rect metal2 $column $side 2.6 [expr {$resistor_u - 4.35}] 3.4 [expr {$switch_u - 4.2}]
                column_rect metal2 $column $side -0.75 [expr {$switch_u - 5.0}] 3.4 [expr {$switch_u - 4.2}]
                place [dict get $generated ${kind}_half] $centre [expr {$side * $switch_u}]
                wire_switch $column $side $kind [expr {$kind eq "pfet" ? 4 : 1}] $edge_u
                column_rect metal2 $column $side -0.75 [expr {$switch_u - 5.0}] 0.75 [expr {$switch_u - 2.0}]
                set gate ${prefix}17
            }
            default {
                wire_contact $column $side -1 {via1 via2}
                wire_contact $column $side 1 via1
                place [dict get $generated ${kind}_leg] $centre [expr {$side * $switch_u}]
                wire_switch $column $side $kind [expr {$kind eq "pfet" ? 8 : 2}] [expr {$role eq "f" ? $bus_high : $edge_u}]

                # join the drain to the resistor
                column_rect metal2 $column $side -0.75 [expr {$resistor_u + 4.4}] 0.75 [expr {$switch_u - 2.0}]
                set gate [expr {$role eq "f" ? "${prefix}_f" : "${prefix}[string range $role 1 end]"}]
            }
        }

        # join the pull-down switch's guard ring to its resistor's
        if {$side < 0} {
            column_rect metal1 $column -1 -1.68 [expr {$resistor_u + 5.0}] -1.45 [expr {$switch_u - 3.02}]
            column_rect metal1 $column -1 -1.68 [expr {$switch_u - 3.25}] -0.5 [expr {$switch_u - 3.02}]
        }

        # take the gate to the bus or to its own port at the edge
        if {$role eq "f"} {
            column_via via1 $column $side $riser_left $bus_low $riser_right $bus_high
        } else {
            column_rect metal1 $column $side $riser_left [expr {$edge_u - 0.5}] $riser_right $edge_u
            set x [expr {$centre + $riser_left}]
            port_label $gate metal1 $x [expr {$side * ($edge_u - 0.5)}] [expr {$x + 0.5}] [expr {$side * $edge_u}]
        }
    }
}

# Straps

puts "drawing the straps"
set west [expr {-$pitch / 2.0}]
set east [expr {($count - 0.5) * $pitch}]
set fixed [lsearch -all $columns f]
set bus_west [expr {[lindex $fixed 0] * $pitch + $riser_left}]
set bus_east [expr {[lindex $fixed end] * $pitch + $riser_right}]

# pad
paint_rect metal3 $west [expr {-$pad_half}] $east $pad_half
paint_rect metal4 $west [expr {-$pad_half}] $east $pad_half
paint_rect via3 [expr {$west + 0.5}] -1.2 [expr {$east - 0.5}] 1.2
port_label pad metal4 $west -1 [expr {$west + 4}] 1

foreach side {1 -1} supply {vddq vss} bus {gpu_f gpd_f} {
    # supply
    paint_rect metal3 $west [expr {$side * $supply_low}] $east [expr {$side * $supply_high}]
    paint_rect metal4 $west [expr {$side * $supply_low}] $east [expr {$side * $supply_high}]
    paint_rect via3 [expr {$west + 0.5}] [expr {$side * 22.0}] [expr {$east - 0.5}] [expr {$side * 23.6}]
    port_label $supply metal4 $west [expr {$side * 22.0}] [expr {$west + 4}] [expr {$side * 23.6}]

    # always-on gate bus
    paint_rect metal2 $bus_west [expr {$side * $bus_low}] $bus_east [expr {$side * $bus_high}]
    port_label $bus metal2 $bus_west [expr {$side * $bus_low}] [expr {$bus_west + 0.5}] [expr {$side * $bus_high}]
}

# Check and write

puts "checking Magic's DRC"
select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "magic drc errors: $errors"
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
select top cell
set size [lmap value [box values] {expr {$value / 200.0}}]
puts "block: [expr {[lindex $size 2] - [lindex $size 0]}] x [expr {[lindex $size 3] - [lindex $size 1]}] um"
file mkdir $out_dir
gds write $out_dir/output_stage.gds
puts "wrote $out_dir/output_stage.gds"
quit -noprompt
