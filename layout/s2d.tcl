# Converter layout

# sizes
set p_width 3.76
set p_length 0.42
set n_width 1.0
set n_length 0.15
set pitch 1.8
set margin 1.2

# rows
set vss_rail {0.0 0.5}
set n_centre 1.5
set in_track 2.8
set outn_track 3.3
set outp_track 3.8
set p_centre 6.47
set vdd_rail {8.9 9.4}
set well_bottom 3.9
set well_top 9.6

# Columns from left to right, with the side of each drain. The cell is mirrored about C, so
# that A and B, and D and E beside them, see the same neighbours and the same wiring.
set columns {D 1 A 1 C 1 B -1 E -1}
set width [expr {2 * $margin + ([llength $columns] / 2 - 1) * $pitch}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place the generated device so that the centre of its channel lands on x y. With a gate
# contact on one side only, the kit's generator draws the channel off the cell's origin.
proc device {kind channel name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind ${name}_tmp {*}$args
    set cell [instance list celldef ${name}_tmp]
    select cell ${name}_tmp
    delete
    load $cell
    select top cell
    set bounds [box values]
    select clear
    select area $channel
    set gate [select bbox]
    select clear
    load s2d
    set left [expr {round($x * 200) - ([lindex $gate 0] + [lindex $gate 2]) / 2 + [lindex $bounds 0]}]
    set bottom [expr {round($y * 200) - ([lindex $gate 1] + [lindex $gate 3]) / 2 + [lindex $bounds 1]}]
    box values $left $bottom $left $bottom
    getcell $cell
    identify $name
}

proc column_x {letter} {
    global columns pitch margin
    return [expr {$margin + [lsearch [dict keys $columns] $letter] * $pitch}]
}

proc drain_side {letter} {
    global columns
    return [dict get $columns $letter]
}

# Paint from offset a to offset b beside x, on the side given.
proc side_rect {layer x side a b y1 y2} {
    set x1 [expr {$x + $side * $a}]
    set x2 [expr {$x + $side * $b}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Put a via1 with its metal2 pad on the strap at x y.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
}

load s2d
drc off
snap internal
units internal

# Offsets of the gate contacts are those that the generator draws at these sizes.
set p_gate_low [expr {$p_centre - $p_width / 2 - 0.435}]
set p_gate_high [expr {$p_centre - $p_width / 2 - 0.205}]
set n_gate_low [expr {$n_centre + $n_width / 2 + 0.16}]
set p_pad [expr {$p_length / 2}]
set n_pad [expr {$n_length / 2}]
set drain_offset 0.525

# place the inverters
foreach letter [dict keys $columns] {
    set x [column_x $letter]
    set side [drain_side $letter]
    device sky130_fd_pr__pfet_01v8_lvt pmoslvt xmp[string tolower $letter] $x $p_centre \
        w $p_width l $p_length nf 1 m 1 guard 0 topc 0 botc 1
    device sky130_fd_pr__nfet_01v8_lvt nmoslvt xmn[string tolower $letter] $x $n_centre \
        w $n_width l $n_length nf 1 m 1 guard 0 topc 1 botc 0
    puts "s2d: placed inverter $letter"

    # tie the sources to the rails
    side_rect metal1 $x $side [expr {-$p_pad - 0.26}] [expr {-$p_pad - 0.03}] $p_centre [lindex $vdd_rail 0]
    side_rect metal1 $x $side [expr {-$n_pad - 0.26}] [expr {-$n_pad - 0.03}] [lindex $vss_rail 1] $n_centre

    # join the two gate contacts
    rect metal1 [expr {$x - 0.145}] $n_gate_low [expr {$x + 0.145}] $p_gate_high

    # join the drains clear of the gate contacts
    side_rect metal1 $x $side 0.36 0.69 [expr {$n_centre - $n_width / 2}] [expr {$p_centre - $p_width / 2 + 0.6}]
    side_rect metal1 $x $side [expr {$n_pad + 0.03}] 0.69 [expr {$n_centre - $n_width / 2}] [expr {$n_centre + $n_width / 2}]
}

# short the loads C and E
foreach letter {C E} {
    side_rect metal1 [column_x $letter] [drain_side $letter] -0.145 0.69 [expr {$in_track - 0.15}] [expr {$in_track + 0.15}]
}

# put the input pads on the gates of A and B
foreach letter {A B} {
    via1 [column_x $letter] $in_track
}

# Run the sum node from D to E, although E needs none of it, so that A and B see the same metal.
rect metal2 [expr {[column_x D] - 0.2}] [expr {$outp_track - 0.15}] \
    [expr {[column_x E] + 0.2}] [expr {$outp_track + 0.15}]
via1 [column_x D] $outp_track
foreach letter {A C B} {
    via1 [expr {[column_x $letter] + [drain_side $letter] * $drain_offset}] $outp_track
}

# join the drains of D and E
set left [expr {[column_x D] + $drain_offset}]
set right [expr {[column_x E] - $drain_offset}]
rect metal2 [expr {$left - 0.2}] [expr {$outn_track - 0.15}] [expr {$right + 0.2}] [expr {$outn_track + 0.15}]
via1 $left $outn_track
via1 $right $outn_track

# tap strip along a rail, with the rail's metal1 over it
proc tap_strip {rail diffusion contact width} {
    set middle [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
    rect $diffusion 0.4 [expr {$middle - 0.17}] [expr {$width - 0.4}] [expr {$middle + 0.17}]
    rect locali 0.45 [expr {$middle - 0.13}] [expr {$width - 0.45}] [expr {$middle + 0.13}]
    rect $contact 0.55 [expr {$middle - 0.085}] [expr {$width - 0.55}] [expr {$middle + 0.085}]
    rect viali 0.55 [expr {$middle - 0.085}] [expr {$width - 0.55}] [expr {$middle + 0.085}]
    rect metal1 0 [lindex $rail 0] $width [lindex $rail 1]
}

# draw the nwell over the PMOS row and its tap
rect nwell 0 $well_bottom $width $well_top
tap_strip $vdd_rail nsubdiff nsubdiffcont $width

# draw the substrate tap
tap_strip $vss_rail psubdiff psubdiffcont $width

# label the ports
set index 1
foreach {port layer x y} [list \
        inm metal2 [column_x A] $in_track \
        inc metal2 [column_x B] $in_track \
        outp metal2 [column_x C] $outp_track \
        outn metal2 [column_x C] $outn_track \
        vdd metal1 [expr {$width / 2}] [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}] \
        vss metal1 [expr {$width / 2}] [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]] {
    box [um $x] [um $y] [um $x] [um $y]
    label $port c $layer
    port make $index
    incr index
}

# check and write
select top cell
units microns
drc on
drc check
drc catchup
puts "s2d: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "s2d: drc: $why at $boxes"
}
gds write s2d.gds
puts "s2d: wrote s2d.gds"
quit -noprompt
