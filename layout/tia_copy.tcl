# Quarter-scale copy tia_copy with its pad side

source [file join [file dirname [info script]] tia_unit.tcl]

# pad side sizes
set reference_units 10
set driver_units 11
set rs_w 1.0
set rs_l 1.28
set divider_w 0.69
set divider_l 14
set hold_w 12
set hold_l 12

load tia_copy -silent
snap internal
box values 0 0 0 0

# one slice, its buses one slice pitch long as in the stage
set edges [slice s0 0 0]
set bus_left [expr {[lindex $edges 0] + 0.5}]
set bus_right 5.8
set in_y [expr {([lindex $bus_in 0] + [lindex $bus_in 1]) / 2}]
set out_y [expr {([lindex $bus_out 0] + [lindex $bus_out 1]) / 2}]
rect m3 $bus_left [lindex $bus_out 0] $bus_right [lindex $bus_out 1]

# RS from in to ref
set rs_x 7.6
set rs_y 3.15
set rs_pad [expr {$rs_l / 2 + 1.07}]
device res_generic_po rs $rs_x $rs_y w $rs_w l $rs_l lmin 0.5
stack13 $rs_x [expr {$rs_y - $rs_pad}]
stack13 $rs_x [expr {$rs_y + $rs_pad}]
rect m3 [expr {$rs_x - 0.2}] [expr {$rs_y - $rs_pad}] [expr {$rs_x + 0.2}] $in_y
rect m3 [expr {$rs_x - 0.2}] $out_y [expr {$rs_x + 0.2}] [expr {$rs_y + $rs_pad}]
set ring_bottom [expr {$rs_y - $rs_l / 2 - 2.8}]
rect mcon [expr {$rs_x - 0.8}] $ring_bottom [expr {$rs_x + 0.8}] [expr {$ring_bottom + 0.17}]
rect m1 [expr {$rs_x - 0.9}] [lindex $row_vss 0] [expr {$rs_x + 0.9}] [expr {$ring_bottom + 0.23}]
rect m3 $bus_left [lindex $bus_in 0] [expr {$rs_x + 0.2}] [lindex $bus_in 1]

# reference: a shorted inverter, driven by a second one from half
set reference_x [expr {$rs_x + $rs_w / 2 + 1.25 + $reference_units * 0.355 + 0.835}]
set driver_x [expr {$reference_x + ($reference_units + $driver_units) * 0.355 + 1.71}]
lassign [inverter ref $reference_units $reference_x] reference_in reference_out
lassign [inverter drv $driver_units $driver_x] driver_in driver_out
rect m3 [expr {$rs_x - 0.2}] [lindex $bus_out 0] [expr {$driver_out + 0.2}] [lindex $bus_out 1]
rect m3 [expr {$reference_in - 0.2}] [lindex $bus_in 0] [expr {$reference_in + 0.2}] [lindex $bus_out 1]
rect nwell [expr {$reference_x + 2}] [expr {$row_pfet_y - 2.8}] [expr {$driver_x - 2}] [expr {$row_pfet_y + 2.8}]

# VDD/2 divider, its rings tied under the vss rail
set divider_y 3.0
set divider_pad [expr {$divider_l / 2 + 1.0}]
set upper_x [expr {$driver_x + $driver_units * 0.355 + 1.335 + $divider_w / 2 + 0.65}]
set lower_x [expr {$upper_x + 2.5}]
set half_x [expr {($upper_x + $lower_x) / 2}]
foreach name {rd1 rd2} x [list $upper_x $lower_x] {
    device res_xhigh_po_0p69 $name $x $divider_y w $divider_w l $divider_l
    foreach side {-1 1} {
        set ring [expr {$x + $side * ($divider_w / 2 + 0.565)}]
        rect mcon [expr {$ring - 0.085}] -1.6 [expr {$ring + 0.085}] -1.25
    }
}
rect m1 [expr {$upper_x - 0.295}] [lindex $row_vdd 0] [expr {$upper_x + 0.295}] [expr {$divider_y + $divider_pad}]
rect m1 [expr {$lower_x - 0.295}] [expr {$divider_y - $divider_pad}] [expr {$lower_x + 0.295}] [lindex $row_vss 1]
stack13 $upper_x [expr {$divider_y - $divider_pad}]
stack13 $lower_x [expr {$divider_y + $divider_pad}]
rect m3 [expr {$upper_x - 0.2}] [expr {$divider_y - $divider_pad - 0.2}] [expr {$half_x + 0.2}] [expr {$divider_y - $divider_pad + 0.2}]
rect m3 [expr {$half_x - 0.2}] [expr {$divider_y + $divider_pad - 0.2}] [expr {$lower_x + 0.2}] [expr {$divider_y + $divider_pad + 0.2}]
rect m3 [expr {$half_x - 0.2}] [expr {$divider_y - $divider_pad - 0.2}] [expr {$half_x + 0.2}] [expr {$divider_y + $divider_pad + 0.2}]
rect m3 [expr {$driver_in - 0.2}] [lindex $bus_in 0] [expr {$half_x + 0.2}] [lindex $bus_in 1]

# hold capacitors: CH1 from vdd to half, CH2 from half to vss
set hold_half_w [expr {$hold_w / 2 + 0.93}]
set vdd_x [expr {$lower_x + 0.8}]
set upper_cap_x [expr {$vdd_x + 1.47 + $hold_half_w}]
set lower_cap_x [expr {$upper_cap_x + 2 * $hold_half_w + 1.2}]
set cap_y 3.0
device cap_mim_m3_1 ch1 $upper_cap_x $cap_y w $hold_w l $hold_l
device cap_mim_m3_1 ch2 $lower_cap_x $cap_y w $hold_w l $hold_l
rect m3 $half_x [lindex $bus_in 0] [expr {$upper_cap_x - $hold_half_w + 0.2}] [lindex $bus_in 1]
set vdd_y [expr {([lindex $row_vdd 0] + [lindex $row_vdd 1]) / 2}]
set vss_y [expr {([lindex $row_vss 0] + [lindex $row_vss 1]) / 2}]
stack13 $vdd_x $vdd_y
via34 $vdd_x $vdd_y
rect m4 [expr {$vdd_x - 0.25}] [expr {$vdd_y - 0.25}] [expr {$upper_cap_x - $hold_w / 2}] [expr {$vdd_y + 0.25}]
set strip [expr {$upper_cap_x + $hold_w / 2 + 0.43}]
rect m4 $strip [expr {$cap_y - 0.2}] [expr {$lower_cap_x - $hold_w / 2}] [expr {$cap_y + 0.2}]
set lower_edge [expr {$lower_cap_x + $hold_half_w}]
rect m3 [expr {$lower_edge - 0.2}] [expr {$vss_y - 0.3}] [expr {$lower_edge + 0.8}] [expr {$vss_y + 0.3}]
stack13 [expr {$lower_edge + 0.5}] $vss_y

# rails
set left [lindex $edges 0]
rect m1 $left [lindex $row_vss 0] [expr {$lower_edge + 0.8}] [lindex $row_vss 1]
rect m1 [lindex $edges 0] [lindex $row_vdd 0] [expr {$vdd_x + 0.3}] [lindex $row_vdd 1]

# ports
pin in m3 $bus_left [lindex $bus_in 0] [expr {$bus_left + 0.4}] [lindex $bus_in 1] 1
pin out m3 $bus_left [lindex $bus_out 0] [expr {$bus_left + 0.4}] [lindex $bus_out 1] 2
pin vdd m1 [lindex $edges 0] [lindex $row_vdd 0] [expr {[lindex $edges 0] + 0.4}] [lindex $row_vdd 1] 3
pin vss m1 $left [lindex $row_vss 0] [expr {$left + 0.4}] [lindex $row_vss 1] 4

select top cell
drc check
drc catchup
puts "tia_copy: [drc list count total] Magic DRC errors"
gds write tia_copy.gds
quit -noprompt
