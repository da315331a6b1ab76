# Front-end inverter unit and stage slice

# unit devices
set unit_wn 1.0
set unit_ln 0.15
set unit_wp 3.76
set unit_lp 0.42

# feedback resistor unit, one per slice of ten units
set rf_w 1.41
set rf_l 2.6
set slice_units 10

# row geometry, in um from the nfet centre line
set row_pfet_y 4.9
set row_vss {-1.7 -1.14}
set row_vdd {7.19 7.85}
set bus_in {1.9 2.3}
set bus_out {4.0 4.4}

# Paint one rectangle given in um.
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Convert um to Magic's internal grid of 5 nm.
proc um {value} {
    return [expr {round($value * 200)}]i
}

# Place a kit device with its centre at (x, y) um.
proc device {gencell name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gencell $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {round($x * 200) - $width / 2}]i [expr {round($y * 200) - $height / 2}]i
    select clear
}

# Drop from metal1 to metal2 at (x, y), metal1 running vertically.
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop from metal2 to metal3 at (x, y).
proc stack23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop from metal3 to metal4 at (x, y).
proc via34 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Drop from metal1 to metal3 at (x, y).
proc stack13 {x y} {
    via12 $x $y
    stack23 $x $y
}

# Draw one inverter of nf units with its centre at x.
# Returns the x of its input and output drops to metal3.
proc inverter {name units x} {
    global unit_wn unit_ln unit_wp unit_lp row_pfet_y bus_in bus_out
    set yp $row_pfet_y
    set nw [expr {$units * 0.24}]
    set pw [expr {$units * 0.355}]
    device nfet_01v8_lvt ${name}n $x 0 w $unit_wn l $unit_ln nf $units m 1
    device pfet_01v8_lvt ${name}p $x $yp w $unit_wp l $unit_lp nf $units m 1 topc 0 botc 1

    # gate bars and the input spine on the left
    set left [expr {$x - $nw - 0.58}]
    set spine [expr {$x - $nw - 0.29}]
    rect m1 $left 0.66 [expr {$x + $nw - 0.095}] 0.89
    rect m1 $left -0.89 [expr {$x + $nw - 0.095}] -0.66
    set gate_left [expr {min($left, $x - $pw + 0.165)}]
    rect m1 $gate_left [expr {$yp - 2.135}] [expr {$x + $pw - 0.165}] [expr {$yp - 1.905}]
    rect m1 $left -0.89 $spine [expr {$yp - 1.905}]

    # nfet columns: even to vss, odd to out
    set output_left [expr {$x - $nw - 1.5}]
    set output_right [expr {$x - $nw - 1.1}]
    set last_drain 0
    for {set k 0} {$k <= $units} {incr k} {
        set column [expr {$x + ($k - $units / 2.0) * 0.48}]
        if {$k % 2} {
            via12 $column 0.32
            set last_drain $column
        } else {
            via12 $column -0.32
        }
    }
    rect m2 $output_left 0.17 [expr {$last_drain + 0.2}] 0.47
    set first_source [expr {$x - $nw}]
    set rail [expr {$x + $nw + 0.29}]
    rect m2 [expr {$first_source - 0.2}] -0.47 [expr {$rail + 0.31}] -0.17
    via12 [expr {$rail + 0.145}] -0.32
    rect m1 $rail -1.7 [expr {$rail + 0.29}] -0.16

    # pfet columns: even up to vdd, odd to out
    for {set k 0} {$k <= $units} {incr k} {
        set column [expr {$x + ($k - $units / 2.0) * 0.71}]
        if {$k % 2} {
            via12 $column [expr {$yp - 1.1}]
            set last_drain $column
        } else {
            rect m1 [expr {$column - 0.115}] [expr {$yp + 2.0}] [expr {$column + 0.115}] [expr {$yp + 2.5}]
        }
    }
    rect m2 $output_left [expr {$yp - 1.35}] [expr {$last_drain + 0.2}] [expr {$yp - 0.85}]

    # output spine and the well ties
    rect m2 $output_left 0.17 $output_right [expr {$yp - 0.85}]
    rect mcon [expr {$x - $nw - 0.4}] -1.37 [expr {$x + $nw + 0.4}] -1.2
    rect mcon [expr {$x - $pw - 0.4}] [expr {$yp + 2.45}] [expr {$x + $pw + 0.4}] [expr {$yp + 2.62}]

    # drops to the buses
    set input_x [expr {$x - $nw - 0.435}]
    set output_x [expr {$x - $nw - 1.3}]
    stack13 $input_x [expr {([lindex $bus_in 0] + [lindex $bus_in 1]) / 2}]
    stack23 $output_x [expr {([lindex $bus_out 0] + [lindex $bus_out 1]) / 2}]
    return [list $input_x $output_x]
}

# Draw one converter-input gate as a load on out, centred at x.
proc load_gate {name x} {
    global unit_wn unit_ln unit_wp unit_lp row_pfet_y bus_out
    set yp $row_pfet_y
    device nfet_01v8_lvt ${name}n $x -0.155 w $unit_wn l $unit_ln nf 1 m 1 topc 1 botc 0
    device pfet_01v8_lvt ${name}p $x $yp w $unit_wp l $unit_lp nf 1 m 1 topc 0 botc 1

    # source and drain of both to their rails
    foreach side {-1 1} {
        set column [expr {$x + $side * 0.22}]
        rect m1 [expr {$column - 0.115}] -1.7 [expr {$column + 0.115}] -0.4
        set column [expr {$x + $side * 0.355}]
        rect m1 [expr {$column - 0.115}] [expr {$yp + 2.0}] [expr {$column + 0.115}] [expr {$yp + 2.5}]
    }
    rect mcon [expr {$x - 0.7}] -1.37 [expr {$x + 0.7}] -1.2
    rect mcon [expr {$x - 0.8}] [expr {$yp + 2.45}] [expr {$x + 0.8}] [expr {$yp + 2.62}]

    # gate to the output bus
    rect m1 [expr {$x - 0.145}] 0.35 [expr {$x + 0.145}] [expr {$yp - 1.905}]
    set riser [expr {$yp - 2.2}]
    set bus [expr {([lindex $bus_out 0] + [lindex $bus_out 1]) / 2}]
    via12 $x $riser
    rect m2 [expr {$x - 0.2}] [expr {$riser - 0.15}] [expr {$x + 0.2}] $bus
    stack23 $x $bus
}

# Draw one stage slice: ten units, one R_F unit and, if asked, one load gate.
# Returns the slice's left and right edges.
proc slice {name x with_load} {
    global rf_w rf_l slice_units row_pfet_y
    set nw [expr {$slice_units * 0.24}]
    set pw [expr {$slice_units * 0.355}]
    inverter ${name}i $slice_units $x

    # R_F beside the pfet well, its ring bottom on the nfet ring line
    set xr [expr {$x - $pw - 2.85}]
    set yr [expr {-1.37 + $rf_l / 2 + 2.73}]
    device res_high_po_1p41 ${name}r $xr $yr w $rf_w l $rf_l
    set top_pad [expr {$yr + $rf_l / 2 - 0.055}]
    rect m1 [expr {$xr - 0.5}] 0.66 [expr {$x - $nw - 0.29}] 0.89
    via12 $xr [expr {$top_pad + 0.55}]
    rect m2 [expr {$xr - 0.3}] [expr {$top_pad + 0.35}] [expr {$x - $nw - 1.1}] [expr {$top_pad + 0.75}]
    rect m2 [expr {$x - $nw - 1.5}] 0.17 [expr {$x - $nw - 1.1}] [expr {$top_pad + 0.75}]
    rect mcon [expr {$xr - 1.2}] -1.37 [expr {$xr + 1.2}] -1.2

    # load gate right of the pfet well
    set xd [expr {$x + $pw + 1.95}]
    if {$with_load} {
        load_gate ${name}d $xd
        rect nwell [expr {$x + $pw}] [expr {$row_pfet_y - 2.8}] $xd [expr {$row_pfet_y + 2.8}]
    }
    return [list [expr {$xr - 1.6}] [expr {$xd + 1.3}]]
}

# Draw the supply rails over [x1, x2].
proc rails {x1 x2} {
    global row_vss row_vdd
    rect m1 $x1 [lindex $row_vss 0] $x2 [lindex $row_vss 1]
    rect m1 $x1 [lindex $row_vdd 0] $x2 [lindex $row_vdd 1]
}

# Label a port on a rectangle.
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
