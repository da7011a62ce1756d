# ALFIT filter core: four OTAs beside the switched C1/C2 MIM array, written to build/layout/alfit_core.gds

# OTA unit sizes and counts (netlist/alfit_ota.spice)
set pair_w 2.0
set pair_l 4.0
set pair_units 5
set tail_w 12.0
set tail_l 8.0
set tail_units 8
set load_w 8.0
set load_l 0.5
set load_units 4
set res_w 1.41
set res_l 6.4

# drawing helpers, lengths in um, every one rounded to the 0.005 um grid
proc um {value} {
    return [format %.3fum [expr {round($value*200)/200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal1 runs on past the via vertically and metal2 horizontally, as the
# enclosure rules want 0.085 um on two opposite sides.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tap {diff contact x1 y1 x2 y2 {rail 0}} {
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$rail} {
        rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# centre and size of one layer of a cell, in the cell's own coordinates
proc measure {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2)/2}] [expr {($y1 + $y2)/2}] \
                [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# A generated device is kept as its cell with the centre and size of its
# channel (or resistor body), so that it can be placed by its channel.
proc device {generator layer args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    return [list $cell {*}[measure $cell $layer]]
}

proc place {device x y} {
    lassign $device cell cx cy
    box 0 0 0 0
    getcell $cell child [um $cx] [um $cy] parent [um $x] [um $y]
}

proc draw_ota {} {
    global pair_w pair_l pair_units tail_w tail_l tail_units
    global load_w load_l load_units res_w res_l

    # Tcl divides integers as integers, so a length written as 5 is made 5.0 here.
    foreach name {pair_w pair_l tail_w tail_l load_w load_l res_w res_l} {
        set $name [expr {double([set $name])}]
    }

    # A generated MOS has its contact columns 0.145 um outside the gate edges,
    # a finger pitch of l + 0.29 and its gate contacts (li) from 0.19 to 0.36 um
    # beyond the diffusion. Our gate straps reach 0.6 um beyond it.
    set column 0.145
    set spread 0.29
    set pad 0.19
    set strap 0.6

    # devices
    set nfet sky130_fd_pr__nfet_01v8
    set common {guard 0 full_metal 1 viagate 0}
    set unit_top [device $nfet nfet w $pair_w l $pair_l nf 1 topc 1 botc 0 {*}$common]
    set unit_bottom [device $nfet nfet w $pair_w l $pair_l nf 1 topc 0 botc 1 {*}$common]
    set tail [device $nfet nfet w $tail_w l $tail_l nf $tail_units topc 1 botc 0 {*}$common]
    set load [device sky130_fd_pr__pfet_01v8 pfet w $load_w l $load_l \
                  nf [expr {2*$load_units}] topc 0 botc 1 {*}$common]
    set res_name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]]
    set res [device $res_name ppres w $res_w l $res_l nx 2 guard 0]
    set res_body [lindex $res 4]
    set res_contact [expr {([lindex [measure [lindex $res 0] xpc] 3] - $res_body)/2}]

    cellname create alfit_ota
    load alfit_ota
    box 0 0 0 0

    # floor plan across: ring and columns, pair row, columns and ring
    set unit_width [expr {$pair_l + 2*$spread}]
    set unit_gap 0.4
    set pitch [expr {$unit_width + $unit_gap}]
    set row_units [expr {$pair_units + 2}]
    set row_width [expr {$row_units*$pitch - $unit_gap}]
    set tail_gates [lindex $tail 3]
    set band_width [expr {0.8 + $spread + $tail_gates + $spread + 1.2 + [lindex $res 3]}]
    set side 3.2
    set width [expr {2*$side + max($row_width, $band_width)}]
    set axis [expr {$width/2}]
    set row_left [expr {$axis - $row_width/2}]
    set column_inp 1.2
    set column_sp 1.9
    set column_d1 2.6
    set column_out [expr {$width - 2.6}]
    set column_sn [expr {$width - 1.9}]
    set column_inn [expr {$width - 1.2}]

    # floor plan upwards: vss rail, tail and resistors, pair rows, nwell, vdd rail
    # The rows stand 1.1 um apart because the two left dummies face each other
    # with their gate contacts.
    set band 1.5
    set res_top [expr {$band + 2*$res_contact + $res_body}]
    set row2 [expr {max($res_top, $band + $tail_w + $strap) + 1.2}]
    set row1 [expr {$row2 + $pair_w + 1.1}]
    set between [expr {$row1 - 0.55}]
    set ring_top [expr {$row1 + $pair_w + 1.6}]
    set well [expr {$ring_top + 0.5}]
    set load_bottom [expr {$well + 1.0}]
    set height [expr {$load_bottom + $load_w + 1.6}]

    # tail and resistors side by side, centred under the pair
    # The tail's vbn strap reaches 0.8 um past its left contact column.
    set tail_left [expr {$axis - $band_width/2 + 0.8 + $spread}]
    set res_x [expr {$tail_left + $tail_gates + $spread + 1.2 + [lindex $res 3]/2}]

    # degeneration resistors, side by side right of the tail
    place $res $res_x [expr {$band + $res_contact + $res_body/2}]
    set res_offset [expr {([lindex $res 3] - $res_w)/2}]
    set res_p [expr {$res_x - $res_offset}]
    set res_n [expr {$res_x + $res_offset}]
    set res_low [expr {$band + $res_contact/2}]
    set res_high [expr {$res_top - $res_contact/2}]

    # tail, one row of fingers
    place $tail [expr {$tail_left + $tail_gates/2}] [expr {$band + $tail_w/2}]
    set tail_track [expr {$band + 0.8}]
    for {set k 0} {$k <= $tail_units} {incr k} {
        set x [expr {$tail_left - $column + $k*($tail_l + $spread)}]
        if {$k % 2} {
            rect m1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] $band
        } else {
            via1 $x $tail_track
        }
    }
    rect m2 [expr {$tail_left - $column - 0.15}] [expr {$tail_track - 0.15}] \
        [expr {$res_n + 0.3}] [expr {$tail_track + 0.15}]
    via1 $res_p $res_low
    via1 $res_n $res_low

    # vbn strap and pin
    set vbn_low [expr {$band + $tail_w + $pad}]
    set vbn_high [expr {$band + $tail_w + $strap}]
    set vbn_y [expr {($vbn_low + $vbn_high)/2}]
    set vbn_x [expr {$tail_left - $spread - 0.6}]
    rect li [expr {$vbn_x - 0.2}] $vbn_low [expr {$tail_left + $tail_gates}] $vbn_high
    mcon $vbn_x $vbn_y
    rect m1 [expr {$vbn_x - 0.2}] [expr {$vbn_y - 0.2}] [expr {$vbn_x + 0.2}] [expr {$vbn_y + 0.2}]
    via1 $vbn_x $vbn_y
    rect m2 0 [expr {$vbn_y - 0.15}] [expr {$vbn_x + 0.15}] [expr {$vbn_y + 0.15}]
    pin vbn m2 0 [expr {$vbn_y - 0.15}] 0.3 [expr {$vbn_y + 0.15}]

    # source nodes from the pair down to the resistor tops
    rect m2 [expr {$column_sp - 0.15}] [expr {$res_high - 0.15}] \
        [expr {$res_p + 0.15}] [expr {$res_high + 0.15}]
    rect m2 [expr {$res_n - 0.15}] [expr {$res_high - 0.15}] \
        [expr {$column_sn + 0.15}] [expr {$res_high + 0.15}]
    via1 $res_p $res_high
    via1 $res_n $res_high
    via1 $column_sp $res_high
    via1 $column_sn $res_high

    # input pair: ABABA over BABAB, a dummy at each row end
    # Four metal2 tracks run over each row, spread over the contact height.
    set step [expr {($pair_w - 0.3)/3}]
    set tracks [dict create d1 [expr {1.5*$step}] sp [expr {0.5*$step}] \
                    sn [expr {-0.5*$step}] out [expr {-1.5*$step}]]
    foreach row {1 2} bottom [list $row1 $row2] {
        set centre [expr {$bottom + $pair_w/2}]
        dict for {net offset} $tracks {
            set y [expr {$centre + $offset}]
            if {$net in {d1 sp}} {
                set x1 [expr {[set column_$net] - 0.15}]
                set x2 [expr {$row_left + $row_width}]
            } else {
                set x1 $row_left
                set x2 [expr {[set column_$net] + 0.15}]
            }
            rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
            via1 [set column_$net] $y
        }
        for {set k 0} {$k < $row_units} {incr k} {
            set x [expr {$row_left + $k*$pitch + $unit_width/2}]
            set drain [expr {$x - $pair_l/2 - $column}]
            set source [expr {$x + $pair_l/2 + $column}]
            set dummy [expr {$k == 0 || $k == $row_units - 1}]
            set side_a [expr {($k % 2 == 1) == ($row == 1)}]
            # A gates on the outer straps (inp), B gates on the one between the rows (inn)
            if {$dummy} {
                set top [expr {($k == 0) == ($row == 2)}]
            } else {
                set top [expr {$side_a == ($row == 1)}]
            }
            place [expr {$top ? $unit_top : $unit_bottom}] $x $centre
            if {$dummy} {
                continue
            }
            if {$side_a} {
                via1 $drain [expr {$centre + [dict get $tracks d1]}]
                via1 $source [expr {$centre + [dict get $tracks sp]}]
            } else {
                via1 $drain [expr {$centre + [dict get $tracks out]}]
                via1 $source [expr {$centre + [dict get $tracks sn]}]
            }
        }
    }

    # gate straps
    set first [expr {$row_left + $pitch}]
    set last [expr {$row_left + $row_width - $pitch}]
    set inner [expr {$pair_units % 2 ? $last : $last - $pitch}]
    set outer [expr {$pair_units % 2 ? $last - $pitch : $last}]
    set inp_y [expr {$row1 + $pair_w + ($pad + $strap)/2}]
    rect li [expr {$column_inp - 0.2}] [expr {$row1 + $pair_w + $pad}] \
        [expr {$inner - $spread}] [expr {$row1 + $pair_w + $strap}]
    rect li [expr {$column_inp - 0.2}] [expr {$row2 - $strap}] \
        [expr {$outer - $spread}] [expr {$row2 - $pad}]
    rect li [expr {$first + $spread}] [expr {$row2 + $pair_w + $pad}] \
        [expr {$column_inn + 0.2}] [expr {$row1 - $pad}]
    mcon $column_inp $inp_y
    mcon $column_inp [expr {$row2 - ($pad + $strap)/2}]
    mcon $column_inn $between
    rect m1 [expr {$column_inn - 0.15}] [expr {$between - 0.25}] \
        [expr {$column_inn + 0.15}] [expr {$between + 0.25}]

    # input pins, at different heights so that cells placed side by side do not join them
    via1 $column_inp $inp_y
    via1 $column_inn $between
    rect m2 0 [expr {$inp_y - 0.15}] [expr {$column_inp + 0.15}] [expr {$inp_y + 0.15}]
    rect m2 [expr {$column_inn - 0.15}] [expr {$between - 0.15}] $width [expr {$between + 0.15}]
    pin inp m2 0 [expr {$inp_y - 0.15}] 0.3 [expr {$inp_y + 0.15}]
    pin inn m2 [expr {$width - 0.3}] [expr {$between - 0.15}] $width [expr {$between + 0.15}]

    # dummies: gate, source and drain on vss through li to the ring
    set reach [expr {$pair_l/2 + $column + 0.085}]
    set left [expr {$row_left + $unit_width/2}]
    set right [expr {$row_left + $row_width - $unit_width/2}]
    rect li [expr {$left - $reach}] [expr {$row2 + $pair_w/2}] \
        [expr {$left + $reach}] [expr {$row1 + $pair_w/2}]
    rect li 0.2 [expr {$row2 + $pair_w + $pad}] $left [expr {$row1 - $pad}]
    rect li [expr {$right - $reach}] [expr {$row1 + $pair_w/2}] \
        [expr {$right + $reach}] [expr {$row1 + $pair_w + $strap}]
    rect li $right [expr {$row1 + $pair_w + $pad}] [expr {$width - 0.2}] [expr {$row1 + $pair_w + $strap}]
    rect li [expr {$right - $reach}] [expr {$row2 - $strap}] \
        [expr {$right + $reach}] [expr {$row2 + $pair_w/2}]
    rect li $right [expr {$row2 - $strap}] [expr {$width - 0.2}] [expr {$row2 - $pad}]

    # metal1 columns beside the pair
    set load_d1 [expr {$load_bottom + 0.7*$load_w}]
    set load_out [expr {$load_bottom + 0.3*$load_w}]
    foreach {x y1 y2} [list \
            $column_inp [expr {$row2 - $strap}] [expr {$row1 + $pair_w + $strap}] \
            $column_sp [expr {$res_high - 0.15}] [expr {$row1 + $pair_w}] \
            $column_d1 [expr {$row2 + $pair_w/2}] [expr {$load_d1 + 0.15}] \
            $column_sn [expr {$res_high - 0.15}] [expr {$row1 + $pair_w/2}] \
            $column_out $row2 [expr {$load_out + 0.15}]] {
        rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    # PMOS mirror load on the axis, fingers out, d1, d1, out
    set load_gates [lindex $load 3]
    set load_left [expr {$axis - $load_gates/2}]
    set load_reach [expr {$load_gates/2 + $column + 0.085}]
    place $load $axis [expr {$load_bottom + $load_w/2}]
    rect li [expr {$axis - $load_reach}] [expr {$load_bottom - $strap}] \
        [expr {$axis + $load_reach}] [expr {$load_bottom - $pad}]
    set d1_x {}
    set out_x {}
    for {set k 0} {$k <= 2*$load_units} {incr k} {
        set x [expr {$load_left - $column + $k*($load_l + $spread)}]
        if {$k % 2} {
            rect m1 [expr {$x - 0.115}] [expr {$load_bottom + $load_w}] \
                [expr {$x + 0.115}] [expr {$height - 0.5}]
        } elseif {$k % 4} {
            rect m1 [expr {$x - 0.115}] [expr {$load_bottom - $strap}] \
                [expr {$x + 0.115}] $load_bottom
            mcon $x [expr {$load_bottom - ($pad + $strap)/2}]
            via1 $x $load_d1
            lappend d1_x $x
        } else {
            via1 $x $load_out
            lappend out_x $x
        }
    }
    rect m2 [expr {$column_d1 - 0.15}] [expr {$load_d1 - 0.15}] \
        [expr {[lindex $d1_x end] + 0.15}] [expr {$load_d1 + 0.15}]
    rect m2 [expr {[lindex $out_x 0] - 0.15}] [expr {$load_out - 0.15}] \
        $width [expr {$load_out + 0.15}]
    via1 $column_d1 $load_d1
    via1 $column_out $load_out
    pin out m2 [expr {$width - 0.3}] [expr {$load_out - 0.15}] $width [expr {$load_out + 0.15}]

    # substrate ring and vss rail
    # The taps stand 0.125 um inside the cell, so that their implant ends on its edge.
    set edge 0.125
    set post [expr {$edge + 0.6}]
    tap psd psc $edge $edge [expr {$width - $edge}] 0.875 1
    tap psd psc $edge $edge $post [expr {$height - $edge}]
    tap psd psc [expr {$width - $post}] $edge [expr {$width - $edge}] [expr {$height - $edge}]
    tap psd psc $edge [expr {$ring_top - 0.6}] [expr {$width - $edge}] $ring_top
    rect m1 0 0 $width 1.0
    pin vss m1 0 0 $width 1.0

    # nwell inside the ring, its taps and the vdd rail
    set well_side [expr {$post + 0.175}]
    rect nwell $well_side $well [expr {$width - $well_side}] $height
    tap nsd nsc [expr {$well_side + 0.2}] [expr {$height - 0.8}] \
        [expr {$width - $well_side - 0.2}] [expr {$height - 0.2}] 1
    rect m1 0 [expr {$height - 1.0}] $width $height
    pin vdd m1 0 [expr {$height - 1.0}] $width $height
}

# core floor plan, lengths in um
# Every MIM unit faces the same way, its bottom-plate contact on the right, so
# that neighbours can sit on different bottom plates. With 3.2 um between
# plates across, a contact stays over 1.34 um (capm.11) from the next unit's
# plate.
set mim_size 21.2
set mim_columns 8
set mim_rows 5
set column_pitch [expr {$mim_size + 3.2}]
set row_pitch [expr {$mim_size + 2.8}]

# MIM groups as {column row}, rows counted upwards, C1 fixed on every place not listed
# C2 fixed and C2 switched are each point symmetric about the array's centre.
# C1 is split eleven and five, so only its sixteen units together are. The
# odd fixed unit {4 3} and the odd switched unit {3 1} are each other's mates,
# which leaves the lowpass C1 off centre by half a column and one row pitch
# over eleven (1.1 um across, 2.2 um up).
# Every fixed unit must keep a side on the sheet, and two holes must not meet
# at a corner only (m3.3d), so the fifth switched pair sits at the row ends.
set c1_switched {{0 1} {3 1} {4 1} {3 3} {7 3}}
set c2_fixed {{2 1} {5 1} {2 3} {5 3}}
set c2_switched {
    {0 0} {1 0} {2 0} {3 0} {4 0} {5 0} {6 0} {7 0}
    {2 2} {3 2} {4 2} {5 2}
    {0 4} {1 4} {2 4} {3 4} {4 4} {5 4} {6 4} {7 4}
}

# balancing units on v1, at the two ends of row 2
# They sit on the vss sheet, the left one turned half round, so that the pair
# is point symmetric about the array's centre and each joins a v1 strap over
# its own side of the array (row 3 on the left, row 1 on the right). At 21 um
# from the outer column's centre a plate stays 1.34 um (capm.11) clear of
# the bottom-plate contact of column 7.
set balance_size 14
set balance_offset 21
set balance_link 2.4

# top plates: metal5 straps from the tracks along these rows, metal4 links up the columns
# No metal4 ring runs round the array. Over the vss sheet it would add about
# 0.2 pF to a top plate.
set strap_rows {v1 {1 3} v2 {0 2 4}}

# bottom-plate buses in metal2, their bands about the row's centre
set bus_bands {b2 {-10.8 -4.0} b1 {5.6 10.8}}
set plate_clearance 1.4
set contact_clearance 0.45
set plate_contact 20
set plate_inset 0.195
set sheet_frame 2
set link_width 4
set ota_gap 2
set track_width 0.8
set left_channel {v1 1.2 vdd 3.2 vbn 5.5 edge 7}
set right_channel {vo 2 v1 4 v2 6 sheet 7}

# switch column right of the sheet, offsets from its left edge and heights about the array's centre
set switch_column {b2 {0.6 5.6} b1 {6.2 9.2} lowpass 10.2 lowpass_b 11.2 devices 12.6}
set switch_heights {b2 -5 b1 5 inverter 12}

# OTA nets, top to bottom: instance, inp, inn, out
set ota_nets {
    Xota1 in1 vo vo
    Xota2 in2 vo v1
    Xota3 v1 v2 vo
    Xota4 in3 v1 v2
}

# square vias from metal level bottom up to level top, with their pads
proc stack {x y bottom top} {
    set metals {li m1 m2 m3 m4 m5}
    set vias {mcon via1 via2 via3 via4}
    for {set level $bottom} {$level <= $top} {incr level} {
        set pad [expr {$level >= 4 && $top == 5 ? 1.6 : 0.8}]
        rect [lindex $metals $level] [expr {$x - $pad/2}] [expr {$y - $pad/2}] \
            [expr {$x + $pad/2}] [expr {$y + $pad/2}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set cut [expr {$level == 4 ? 1.2 : 0.4}]
        rect [lindex $vias $level] [expr {$x - $cut/2}] [expr {$y - $cut/2}] \
            [expr {$x + $cut/2}] [expr {$y + $cut/2}]
    }
}

proc vertical {layer x y1 y2 {width 0.8}} {
    rect $layer [expr {$x - $width/2}] [expr {min($y1, $y2)}] [expr {$x + $width/2}] [expr {max($y1, $y2)}]
}

proc horizontal {layer x1 x2 y {width 0.8}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width/2}] [expr {max($x1, $x2)}] [expr {$y + $width/2}]
}

proc hole {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# via1 along a diffusion column, from y1 to y2
proc via1_column {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# diffusion contact columns of a device, left to right, about its channel's centre
proc columns {device contact fingers} {
    lassign $device cell cx
    lassign [measure $cell $contact] centre - width
    set first [expr {$centre - $cx - $width/2 + 0.085}]
    set pitch [expr {($width - 0.17)/$fingers}]
    set offsets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend offsets [expr {$first + $k*$pitch}]
    }
    return $offsets
}

proc pin_box {cell name} {
    load $cell
    findlabel $name
    return [lmap value [box values] {magic::i2u $value}]
}

drc off
file mkdir build/layout

# OTA cell and its pins
draw_ota
load alfit_ota
select top cell
lassign [lmap value [box values] {magic::i2u $value}] ota_x1 ota_y1 ota_x2 ota_y2
select clear
set ota_width [expr {$ota_x2 - $ota_x1}]
set ota_height [expr {$ota_y2 - $ota_y1}]
foreach name {vdd vss inp inn out vbn} {
    set ota_pin($name) [pin_box alfit_ota $name]
}

# MIM unit cell, placed by the centre of its plate
# Its top-plate contact is a stripe down the middle of the plate. Magic does
# not let capm shield metal4 from metal3, so with a contact over the whole
# plate the extraction gave each unit about 50 fF to vss that silicon does
# not have. With the stripe it gives under 20 fF.
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w $mim_size l $mim_size ccov $plate_contact]
lassign [measure $mim_cell capm] plate_x plate_y
lassign [measure $mim_cell m3] bottom_x - bottom_width bottom_height
set bottom_left [expr {$bottom_x - $bottom_width/2 - $plate_x}]
set bottom_right [expr {$bottom_x + $bottom_width/2 - $plate_x}]
set bottom_half [expr {$bottom_height/2}]

# balancing unit cell
set balance_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                      w $balance_size l $balance_size ccov $plate_contact]
lassign [measure $balance_cell capm] balance_plate_x balance_plate_y
lassign [measure $balance_cell m3] balance_bottom_x - balance_bottom_width
set balance_reach [expr {$balance_bottom_x + $balance_bottom_width/2 - $balance_plate_x}]

# switches and inverter
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set common {guard 0 full_metal 1}
set switch(b2) [device $nfet nfet w 5 l 0.15 nf 8 topc 1 botc 0 viagate 0 {*}$common]
set switch(b1) [device $nfet nfet w 5 l 0.15 nf 4 topc 1 botc 0 viagate 0 {*}$common]
set inverter_n [device $nfet pc w 0.42 l 0.15 nf 1 topc 1 botc 0 viagate 100 {*}$common]
set inverter_p [device $pfet pc w 0.84 l 0.15 nf 1 topc 1 botc 0 viagate 100 {*}$common]
set columns(b2) [columns $switch(b2) ndc 8]
set columns(b1) [columns $switch(b1) ndc 4]
set columns(inverter_n) [columns $inverter_n ndc 1]
set columns(inverter_p) [columns $inverter_p pdc 1]

cellname create alfit_core
load alfit_core
box 0 0 0 0

# OTA column
set count [expr {[llength $ota_nets]/4}]
set column_height [expr {$count*$ota_height + ($count - 1)*$ota_gap}]
set index 0
foreach {name inp inn out} $ota_nets {
    set y [expr {$column_height - ($index + 1)*$ota_height - $index*$ota_gap}]
    box 0 0 0 0
    getcell alfit_ota child [um $ota_x1] [um $ota_y1] parent 0 [um $y]
    identify $name
    set ota_y($name) $y
    incr index
}
select clear

proc ota_pin {name pin} {
    global ota_pin ota_y ota_x1 ota_y1
    lassign $ota_pin($pin) x1 y1 x2 y2
    set dy [expr {$ota_y($name) - $ota_y1}]
    return [list [expr {$x1 - $ota_x1}] [expr {$y1 + $dy}] [expr {$x2 - $ota_x1}] [expr {$y2 + $dy}]]
}

# array floor plan
set reach [expr {$mim_size/2 + $plate_clearance}]
set sheet_left [expr {$ota_width + [dict get $right_channel sheet]}]
set array_x [expr {$sheet_left + $sheet_frame + $balance_offset + $balance_reach}]
set array_y [expr {$column_height/2 - ($mim_rows - 1)*$row_pitch/2}]
proc unit_x {column} { global array_x column_pitch; expr {$array_x + $column*$column_pitch} }
proc unit_y {row} { global array_y row_pitch; expr {$array_y + $row*$row_pitch} }
set last_column [expr {$mim_columns - 1}]
set last_row [expr {$mim_rows - 1}]
set plate_half [expr {$mim_size/2 - $plate_inset}]
set core_bottom [expr {min(0, [unit_y 0] - $reach - $sheet_frame)}]
set core_top [expr {max($column_height, [unit_y $last_row] + $reach + $sheet_frame)}]
set core_left [expr {-[dict get $left_channel edge]}]
set centre_y [expr {$array_y + ($mim_rows - 1)*$row_pitch/2}]
# balancing units as centre x, orientation and the row of the v1 strap they join
set balance_units [list \
    [expr {[unit_x 0] - $balance_offset}] 180 3 \
    [expr {[unit_x $last_column] + $balance_offset}] 0 1]

# MIM units, each its own instance, and the nets of their plates
foreach group {c1 c1s c2 c2s} {
    set units($group) 0
}
for {set row 0} {$row < $mim_rows} {incr row} {
    for {set column 0} {$column < $mim_columns} {incr column} {
        set place [list $column $row]
        if {$place in $c1_switched} {
            lassign {c1s v1 b1} group top bottom
        } elseif {$place in $c2_fixed} {
            lassign {c2 v2 vss} group top bottom
        } elseif {$place in $c2_switched} {
            lassign {c2s v2 b2} group top bottom
        } else {
            lassign {c1 v1 vss} group top bottom
        }
        set top_net($column,$row) $top
        set bottom_net($column,$row) $bottom
        box 0 0 0 0
        getcell $mim_cell child [um $plate_x] [um $plate_y] \
            parent [um [unit_x $column]] [um [unit_y $row]]
        identify X${group}_[incr units($group)]
    }
}
select clear

# balancing units at the ends of row 2
set index 0
foreach {x orientation row} $balance_units {
    box 0 0 0 0
    getcell $balance_cell $orientation child [um $balance_plate_x] [um $balance_plate_y] \
        parent [um $x] [um $centre_y]
    identify Xbalance_[incr index]
}
select clear

# fixed and balancing bottom plates and OTA grounds on one metal3 sheet, which runs round the array
# The switched units stand in holes, their plates 1.4 um clear of the sheet
# (capm.11) and their contacts 0.45 um (m3.3d).
set sheet_right [expr {[unit_x $last_column] + $balance_offset + $balance_reach + $sheet_frame}]
rect m3 $sheet_left $core_bottom $sheet_right $core_top
foreach place [concat $c1_switched $c2_switched] {
    lassign $place column row
    set x [unit_x $column]
    set y [unit_y $row]
    hole m3 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $bottom_right + $contact_clearance}] [expr {$y + $reach}]
}

# switched bottom plates joined to their neighbours on the same net
foreach place [concat $c1_switched $c2_switched] {
    lassign $place column row
    set x [unit_x $column]
    set y [unit_y $row]
    set net $bottom_net($column,$row)
    if {$column < $last_column && $bottom_net([expr {$column + 1}],$row) eq $net} {
        rect m3 [expr {$x + $bottom_right}] [expr {$y - $bottom_half}] \
            [expr {$x + $column_pitch + $bottom_left}] [expr {$y + $bottom_half}]
    }
    if {$row < $last_row && $bottom_net($column,[expr {$row + 1}]) eq $net} {
        rect m3 [expr {$x + $bottom_left}] [expr {$y + $bottom_half}] \
            [expr {$x + $bottom_right}] [expr {$y + $row_pitch - $bottom_half}]
    }
}

# bottom-plate buses out to the spines
# A row's bus starts under the last unit of the net's leftmost run, as the
# units of a run are already joined in metal3. The vias sit beside the
# plates, because via2 must keep off capm.
set column_left $sheet_right
foreach net {b2 b1} {
    lassign [dict get $switch_column $net] x1 x2
    set spine($net) [list [expr {$column_left + $x1}] [expr {$column_left + $x2}]]
    set spine_ys($net) {}
}
set via_left [expr {$mim_size/2 + 0.15}]
set via_right [expr {$mim_size/2 + 0.95}]
for {set row 0} {$row < $mim_rows} {incr row} {
    foreach {net band} $bus_bands {
        set on {}
        for {set column 0} {$column < $mim_columns} {incr column} {
            if {$bottom_net($column,$row) eq $net} {
                lappend on $column
            }
        }
        if {![llength $on]} {
            continue
        }
        set start [lindex $on 0]
        while {$start + 1 in $on} {
            incr start
        }
        lassign $band low high
        set y1 [expr {[unit_y $row] + $low}]
        set y2 [expr {[unit_y $row] + $high}]
        lassign $spine($net) x1 x2
        rect m2 [expr {[unit_x $start] + $mim_size/2}] $y1 $x2 $y2
        foreach column $on {
            if {$column >= $start} {
                set x [unit_x $column]
                rect via2 [expr {$x + $via_left}] [expr {$y1 + 0.2}] [expr {$x + $via_right}] [expr {$y2 - 0.2}]
            }
        }
        rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        lappend spine_ys($net) $y1 $y2
        set bus_band($net,$row) [list $y1 $y2]
    }
}

# switch column floor plan
set device_left [expr {$column_left + [dict get $switch_column devices]}]
foreach gate {lowpass lowpass_b} {
    set gate_x($gate) [expr {$column_left + [dict get $switch_column $gate]}]
}
foreach net {b2 b1} {
    set switch_x($net) [expr {$device_left - [lindex $columns($net) 0]}]
}
set tap_x [expr {$switch_x(b2) + [lindex $columns(b2) end] + 0.8}]
set rail_left [expr {$tap_x + 0.8}]
set rail_right [expr {$rail_left + 2}]
set vdd_line [expr {$rail_left + 1}]
set core_right $rail_right
foreach {name height} $switch_heights {
    set switch_y($name) [expr {$centre_y + $height}]
}

# switches, on b2 (gate lowpass) and b1 (gate lowpass_b)
# Sources come down into a vss strap below the centre, drains up into a strap
# above it, which runs left to the spine. The short gates are contacted at
# both ends in turn, so li joins the two gate rows round the left side.
foreach {net gate} {b2 lowpass b1 lowpass_b} {
    set y $switch_y($net)
    set xs [lmap offset $columns($net) {expr {$switch_x($net) + $offset}}]
    place $switch($net) $switch_x($net) $y
    lassign $spine($net) x1 x2
    if {$net eq "b2"} {
        foreach row [array names bus_band b1,*] {
            lassign $bus_band($row) low high
            if {$y + 2.35 > $low - 0.3 && $y - 2.35 < $high + 0.3} {
                error "the b2 switch at $y um crosses the b1 bus at $low to $high um"
            }
        }
    }
    rect m2 $x1 [expr {$y - 2.35}] [expr {$device_left - 0.8}] [expr {$y + 2.35}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y - 2.15}] [expr {$x2 - 0.2}] [expr {$y + 2.15}]
    lappend spine_ys($net) [expr {$y - 2.35}] [expr {$y + 2.35}]
    rect m2 [expr {$device_left - 0.16}] [expr {$y - 2.35}] $rail_right [expr {$y - 0.25}]
    rect via2 [expr {$rail_left + 0.2}] [expr {$y - 2.15}] [expr {$rail_right - 0.2}] [expr {$y - 0.45}]
    set k 0
    foreach x $xs {
        if {$k % 2} {
            via1_column $x [expr {$y + 0.45}] [expr {$y + 2.15}]
            set drain_x $x
        } else {
            via1_column $x [expr {$y - 2.15}] [expr {$y - 0.45}]
        }
        incr k
    }
    rect m2 $x1 [expr {$y + 0.25}] [expr {$drain_x + 0.16}] [expr {$y + 2.35}]

    # gate rows joined round the left, out to the gate line in metal1
    set left [expr {[lindex $xs 0] - 0.6}]
    set right [expr {[lindex $xs end] - 0.075}]
    rect li $left [expr {$y + 2.69}] $right [expr {$y + 2.86}]
    rect li $left [expr {$y - 2.86}] $right [expr {$y - 2.69}]
    rect li $left [expr {$y - 2.86}] [expr {[lindex $xs 0] - 0.27}] [expr {$y + 2.86}]
    set contact_y [expr {$y + 1.2}]
    mcon [expr {[lindex $xs 0] - 0.435}] $contact_y
    rect m1 [expr {$gate_x($gate) - 0.15}] [expr {$contact_y - 0.165}] \
        [expr {[lindex $xs 0] - 0.29}] [expr {$contact_y + 0.165}]
    set gate_ys($gate) $contact_y

    # substrate tap
    tap psd psc $tap_x [expr {$y - 2.5}] [expr {$tap_x + 0.6}] [expr {$y + 2.5}] 1
    rect m1 $tap_x [expr {$y - 2.5}] [expr {$tap_x + 0.6}] [expr {$y + 2.5}]
    via1 [expr {$tap_x + 0.3}] [expr {$y - 1.3}]
}

# spines
foreach net {b2 b1} {
    lassign $spine($net) x1 x2
    rect m3 $x1 [tcl::mathfunc::min {*}$spine_ys($net)] $x2 [tcl::mathfunc::max {*}$spine_ys($net)]
}

# inverter lowpass to lowpass_b, nfet left and pfet right
# Both are placed by their gate contacts, on one line above the diffusions,
# and the drains face each other.
set gate_y $switch_y(inverter)
set nmos_x [expr {$device_left + 0.3}]
set pmos_x [expr {$nmos_x + 2.2}]
place $inverter_n $nmos_x $gate_y
place $inverter_p $pmos_x $gate_y
horizontal m1 $nmos_x $pmos_x $gate_y 0.23
set middle [expr {($nmos_x + $pmos_x)/2}]
via1 $middle $gate_y
lassign [lmap offset $columns(inverter_n) {expr {$nmos_x + $offset}}] nmos_source nmos_drain
lassign [lmap offset $columns(inverter_p) {expr {$pmos_x + $offset}}] pmos_drain pmos_source
horizontal m1 [expr {$nmos_drain - 0.115}] [expr {$pmos_drain + 0.115}] [expr {$gate_y - 0.5}] 0.3
via1 $middle [expr {$gate_y - 0.5}]
vertical m1 $nmos_source [expr {$gate_y - 0.5}] [expr {$gate_y - 2.05}] 0.23
via1 $nmos_source [expr {$gate_y - 1.9}]
horizontal m2 [expr {$nmos_source - 0.16}] $rail_right [expr {$gate_y - 1.9}] 0.3
rect via2 [expr {$rail_left + 0.2}] [expr {$gate_y - 2.05}] [expr {$rail_right - 0.2}] [expr {$gate_y - 1.75}]

# pfet well, its tap and vdd
set tap_left [expr {$pmos_x + 0.8}]
rect nwell [expr {$pmos_x - 0.545}] [expr {$gate_y - 1.9}] [expr {$tap_left + 0.8}] [expr {$gate_y + 0.8}]
tap nsd nsc $tap_left [expr {$gate_y - 1.5}] [expr {$tap_left + 0.6}] [expr {$gate_y - 0.1}] 1
rect m1 $tap_left [expr {$gate_y - 1.5}] [expr {$tap_left + 0.6}] [expr {$gate_y - 0.1}]
horizontal m1 [expr {$pmos_source - 0.115}] [expr {$vdd_line + 0.4}] [expr {$gate_y - 0.8}] 0.4

# gate lines: lowpass up to the inverter's gates, lowpass_b up to its drains
vertical m1 $gate_x(lowpass) $gate_ys(lowpass) $gate_y 0.3
via1 $gate_x(lowpass) $gate_y
horizontal m2 [expr {$gate_x(lowpass) - 0.16}] $core_right $gate_y 0.3
vertical m1 $gate_x(lowpass_b) $gate_ys(lowpass_b) [expr {$gate_y - 0.5}] 0.3
via1 $gate_x(lowpass_b) [expr {$gate_y - 0.5}]
horizontal m2 [expr {$gate_x(lowpass_b) - 0.16}] $middle [expr {$gate_y - 0.5}] 0.26

# vss round the spines to the rail on the right edge
rect m3 $rail_left $core_bottom $rail_right $core_top
set spine_low [tcl::mathfunc::min {*}$spine_ys(b2) {*}$spine_ys(b1)]
set spine_high [tcl::mathfunc::max {*}$spine_ys(b2) {*}$spine_ys(b1)]
rect m3 $sheet_right $core_bottom $rail_left [expr {$spine_low - 1}]
rect m3 $sheet_right [expr {$spine_high + 1}] $rail_left $core_top

# top-plate links between units of one net, up the columns
for {set column 0} {$column < $mim_columns} {incr column} {
    for {set row 0} {$row < $last_row} {incr row} {
        set above [expr {$row + 1}]
        if {$top_net($column,$row) eq $top_net($column,$above)} {
            vertical m4 [unit_x $column] [expr {[unit_y $row] + $plate_half}] \
                [expr {[unit_y $above] - $plate_half}] $link_width
        }
    }
}

# supplies: vdd rails to a strap on the left, vss rails into the sheet
set vdd_x [expr {-[dict get $left_channel vdd]}]
set vss_x [expr {$sheet_left + 0.6}]
vertical m1 $vdd_x $core_bottom $core_top 1.6
foreach {name inp inn out} $ota_nets {
    lassign [ota_pin $name vdd] x1 y1 x2 y2
    rect m1 $vdd_x $y1 $x1 $y2
    lassign [ota_pin $name vss] x1 y1 x2 y2
    rect m1 $x2 $y1 [expr {$vss_x + 0.4}] $y2
    stack $vss_x [expr {($y1 + $y2)/2}] 1 3
}

# vdd on to the inverter, along the top edge
lassign [ota_pin [lindex $ota_nets 0] vdd] x1 y1 x2 y2
rect m1 $x2 $y1 [expr {$vdd_line + 0.4}] $y2
vertical m1 $vdd_line [expr {$gate_y - 1}] $y2

# left channel: vbn track, inputs out to the edge, OTA3's v1 input across to its track
foreach track {vo v1 v2} {
    set track_x($track) [expr {$ota_width + [dict get $right_channel $track]}]
    set track_ys($track) {}
    set crossing_ys($track) {}
}
set vbn_x [expr {-[dict get $left_channel vbn]}]
set cross_x [expr {-[dict get $left_channel v1]}]
set vbn_ys {}
foreach {name inp inn out} $ota_nets {
    lassign [ota_pin $name vbn] x1 y1 x2 y2
    set y [expr {($y1 + $y2)/2}]
    rect m2 [expr {$vbn_x - 0.4}] $y1 $x2 $y2
    stack $vbn_x $y 2 3
    lappend vbn_ys $y
    lassign [ota_pin $name inp] x1 y1 x2 y2
    set y [expr {($y1 + $y2)/2}]
    if {$inp in {v1 v2}} {
        rect m2 [expr {$cross_x - 0.4}] $y1 $x2 $y2
        stack $cross_x $y 2 4
        horizontal m4 $cross_x $track_x($inp) $y
        stack $track_x($inp) $y 3 4
        lappend track_ys($inp) $y
        lappend crossing_ys($inp) $y
    } else {
        rect m2 $core_left $y1 $x2 $y2
        set input_pin($inp) [list $core_left $y1 [expr {$core_left + 0.3}] $y2]
    }
}
vertical m3 $vbn_x [tcl::mathfunc::min {*}$vbn_ys] $core_top $track_width

# right channel: vo, v1 and v2 tracks
foreach {name inp inn out} $ota_nets {
    foreach pin {inn out} {
        set track [set $pin]
        lassign [ota_pin $name $pin] x1 y1 x2 y2
        set y [expr {($y1 + $y2)/2}]
        set x $track_x($track)
        rect m2 $x1 $y1 [expr {$x + 0.4}] $y2
        stack $x $y 2 3
        lappend track_ys($track) $y
    }
}

# metal5 straps from the tracks along rows, down onto the units of their net
# A strap keeps 3 um clear of the metal4 crossing at its track, moving along
# the plate stripes if it has to, so that their pads stay apart. The
# balancing units come up to their v1 strap in metal4 beside the array.
foreach {net rows} $strap_rows {
    foreach row $rows {
        set y [unit_y $row]
        foreach crossing $crossing_ys($net) {
            if {abs($y - $crossing) < 3} {
                set y [expr {$y >= $crossing ? $crossing + 3 : $crossing - 3}]
            }
        }
        if {abs($y - [unit_y $row]) > $plate_half - 1} {
            error "the $net strap at $y um is off the plates of row $row"
        }
        set drop_xs {}
        for {set column 0} {$column < $mim_columns} {incr column} {
            if {$top_net($column,$row) eq $net} {
                stack [unit_x $column] $y 4 5
                lappend drop_xs [unit_x $column]
            }
        }
        if {$net eq "v1"} {
            foreach {x orientation strap_row} $balance_units {
                if {$strap_row == $row} {
                    vertical m4 $x $centre_y $y $balance_link
                    stack $x $y 4 5
                    lappend drop_xs $x
                }
            }
        }
        stack $track_x($net) $y 3 5
        lappend track_ys($net) $y
        horizontal m5 $track_x($net) [tcl::mathfunc::max {*}$drop_xs] $y 1.6
    }
}

foreach track {vo v1} {
    vertical m3 $track_x($track) [tcl::mathfunc::min {*}$track_ys($track)] $core_top $track_width
}
vertical m3 $track_x(v2) [tcl::mathfunc::min {*}$track_ys(v2)] \
    [tcl::mathfunc::max {*}$track_ys(v2)] $track_width

# ports, at the core's edges
set half [expr {$track_width/2}]
pin vdd m1 [expr {$vdd_x - 0.8}] [expr {$core_top - 0.8}] [expr {$vdd_x + 0.8}] $core_top
pin vss m3 $sheet_left $core_bottom [expr {$sheet_left + 0.8}] [expr {$core_bottom + 0.8}]
foreach inp {in1 in2 in3} {
    pin $inp m2 {*}$input_pin($inp)
}
foreach track {vo v1} {
    pin $track m3 [expr {$track_x($track) - $half}] [expr {$core_top - 0.8}] \
        [expr {$track_x($track) + $half}] $core_top
}
pin vbn m3 [expr {$vbn_x - $half}] [expr {$core_top - 0.8}] [expr {$vbn_x + $half}] $core_top
pin lowpass m2 [expr {$core_right - 0.3}] [expr {$gate_y - 0.15}] $core_right [expr {$gate_y + 0.15}]

# origin at the lower left corner
select top cell
select area
move to 0 0
select clear
select top cell
puts "alfit_core: [join [lmap value [box size] {magic::i2u $value}] { x }] um"
gds write build/layout/alfit_core.gds
quit -noprompt
