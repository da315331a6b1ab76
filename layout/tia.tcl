# Receive stage tia

source [file join [file dirname [info script]] tia_unit.tcl]

set slices 4
set loaded_slices 3
set slice_pitch 15.2

load tia -silent
snap internal
box values 0 0 0 0

# slices, a load gate on all but the last
for {set index 0} {$index < $slices} {incr index} {
    set edges [slice s$index [expr {$index * $slice_pitch}] [expr {$index < $loaded_slices}]]
    if {$index == 0} {set left [lindex $edges 0]}
    set right [lindex $edges 1]
}

# rails and buses
rails $left $right
set bus_left [expr {$left + 0.5}]
set bus_right [expr {($slices - 1) * $slice_pitch}]
rect m3 $bus_left [lindex $bus_in 0] $bus_right [lindex $bus_in 1]
rect m3 $bus_left [lindex $bus_out 0] $bus_right [lindex $bus_out 1]

# ports
pin in m3 $bus_left [lindex $bus_in 0] [expr {$bus_left + 0.4}] [lindex $bus_in 1] 1
pin out m3 $bus_left [lindex $bus_out 0] [expr {$bus_left + 0.4}] [lindex $bus_out 1] 2
pin vdd m1 $left [lindex $row_vdd 0] [expr {$left + 0.4}] [lindex $row_vdd 1] 3
pin vss m1 $left [lindex $row_vss 0] [expr {$left + 0.4}] [lindex $row_vss 1] 4

select top cell
drc check
drc catchup
puts "tia: [drc list count total] Magic DRC errors"
gds write tia.gds
quit -noprompt
