# ALFIT filter core: four OTAs beside the C1/C2 MIM array, written to build/layout/alfit_core.gds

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
# The MIM units stand on a square pitch with odd columns mirrored, so the
# bottom-plate contacts of columns 0 and 1 (and of 2 and 3) share one strip.
set mim_size 22
set mim_columns 4
set mim_rows 5
set mim_pitch 24.8
set c2_units {{1 1} {1 2} {2 2} {2 3}}
set v2_row 2
set plate_contact 20
set plate_inset 0.195
set sheet_margin 0.2
set sheet_inset 0.4
set link_width 4
set ring_gap 2.8
set ring_width 3
set ota_gap 2
set track_width 0.8
set left_channel {v1 1.2 vdd 3.2 vbn 5.5 edge 7}
set right_channel {vo 2 v2 4 v1 6 ring 7}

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
set array_x [expr {$ota_width + [dict get $right_channel ring] + $ring_width + $ring_gap + $mim_size/2}]
set array_y [expr {$column_height/2 - ($mim_rows - 1)*$mim_pitch/2}]
proc unit_x {column} { global array_x mim_pitch; expr {$array_x + $column*$mim_pitch} }
proc unit_y {row} { global array_y mim_pitch; expr {$array_y + $row*$mim_pitch} }
set last_column [expr {$mim_columns - 1}]
set last_row [expr {$mim_rows - 1}]
set plate_half [expr {$mim_size/2 - $plate_inset}]
set ring_in [expr {$mim_size/2 + $ring_gap}]
set ring_left [expr {[unit_x 0] - $ring_in}]
set ring_right [expr {[unit_x $last_column] + $ring_in}]
set ring_bottom [expr {[unit_y 0] - $ring_in}]
set ring_top [expr {[unit_y $last_row] + $ring_in}]
set core_bottom [expr {min(0, $ring_bottom - $ring_width)}]
set core_top [expr {max($column_height, $ring_top + $ring_width)}]
set core_left [expr {-[dict get $left_channel edge]}]

# MIM units, each its own instance
set c1_count 0
set c2_count 0
for {set row 0} {$row < $mim_rows} {incr row} {
    for {set column 0} {$column < $mim_columns} {incr column} {
        if {[list $column $row] in $c2_units} {
            set name Xc2_[incr c2_count]
            set net($column,$row) v2
        } else {
            set name Xc1_[incr c1_count]
            set net($column,$row) v1
        }
        set mirror [expr {$column % 2 ? "h" : "0"}]
        box 0 0 0 0
        getcell $mim_cell $mirror child [um $plate_x] [um $plate_y] \
            parent [um [unit_x $column]] [um [unit_y $row]]
        identify $name
    }
}
select clear

# bottom plates and OTA grounds on one metal3 sheet, its left margin inside the ring
set sheet_left [expr {$ring_left + $sheet_inset}]
set sheet_right [expr {[unit_x $last_column] + $mim_size/2 + $sheet_margin}]
set sheet_bottom [expr {min(0, [unit_y 0] - $mim_size/2 - $sheet_margin)}]
set sheet_top [expr {max($column_height, [unit_y $last_row] + $mim_size/2 + $sheet_margin)}]
rect m3 $sheet_left $sheet_bottom $sheet_right $sheet_top

# top-plate links between units of one net, up the columns
for {set column 0} {$column < $mim_columns} {incr column} {
    for {set row 0} {$row < $last_row} {incr row} {
        set above [expr {$row + 1}]
        if {$net($column,$row) eq $net($column,$above)} {
            vertical m4 [unit_x $column] [expr {[unit_y $row] + $plate_half}] \
                [expr {[unit_y $above] - $plate_half}] $link_width
        }
    }
}

# C1 ring, joined to the top and bottom rows
rect m4 [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] \
    [expr {$ring_right + $ring_width}] $ring_bottom
rect m4 [expr {$ring_left - $ring_width}] $ring_top \
    [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]
rect m4 [expr {$ring_left - $ring_width}] $ring_bottom $ring_left $ring_top
rect m4 $ring_right $ring_bottom [expr {$ring_right + $ring_width}] $ring_top
for {set column 0} {$column < $mim_columns} {incr column} {
    set x [unit_x $column]
    vertical m4 $x $ring_bottom [expr {[unit_y 0] - $plate_half}] $link_width
    vertical m4 $x [expr {[unit_y $last_row] + $plate_half}] $ring_top $link_width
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

# left channel: vbn track, inputs out to the edge, OTA3's v1 input across to the ring
set ring_x [expr {$ota_width + [dict get $right_channel ring]}]
set vbn_x [expr {-[dict get $left_channel vbn]}]
set cross_x [expr {-[dict get $left_channel v1]}]
set vbn_ys {}
set cross_ys {}
foreach {name inp inn out} $ota_nets {
    lassign [ota_pin $name vbn] x1 y1 x2 y2
    set y [expr {($y1 + $y2)/2}]
    rect m2 [expr {$vbn_x - 0.4}] $y1 $x2 $y2
    stack $vbn_x $y 2 3
    lappend vbn_ys $y
    lassign [ota_pin $name inp] x1 y1 x2 y2
    set y [expr {($y1 + $y2)/2}]
    if {$inp eq "v1"} {
        rect m2 [expr {$cross_x - 0.4}] $y1 $x2 $y2
        stack $cross_x $y 2 4
        horizontal m4 $cross_x $ring_x $y
        lappend cross_ys $y
    } else {
        rect m2 $core_left $y1 $x2 $y2
        set input_pin($inp) [list $core_left $y1 [expr {$core_left + 0.3}] $y2]
    }
}
vertical m3 $vbn_x [tcl::mathfunc::min {*}$vbn_ys] $core_top $track_width

# right channel: vo, v2 and v1 tracks, v1 joined to the ring at each pin
foreach track {vo v2 v1} {
    set track_x($track) [expr {$ota_width + [dict get $right_channel $track]}]
    set track_ys($track) {}
}
foreach {name inp inn out} $ota_nets {
    foreach pin {inn out} {
        set track [set $pin]
        lassign [ota_pin $name $pin] x1 y1 x2 y2
        set y [expr {($y1 + $y2)/2}]
        set x $track_x($track)
        rect m2 $x1 $y1 [expr {$x + 0.4}] $y2
        stack $x $y 2 3
        lappend track_ys($track) $y
        if {$track eq "v1"} {
            stack $x $y 3 4
            horizontal m4 $x $ring_x $y
        }
    }
}

# v2 over the ring in metal5, down onto the C2 units of one row
# The metal4 pad of the v2 stack lies on the path of OTA3's v1 crossing, so
# the strap moves along the plate stripes to stay 3 um clear of it.
set drop_y [unit_y $v2_row]
foreach y $cross_ys {
    if {abs($drop_y - $y) < 3} {
        set drop_y [expr {$drop_y >= $y ? $y + 3 : $y - 3}]
    }
}
if {abs($drop_y - [unit_y $v2_row]) > $plate_half - 1} {
    error "the v2 strap at $drop_y um is off the plates of row $v2_row"
}
set drop_xs {}
foreach place $c2_units {
    lassign $place column row
    if {$row == $v2_row} {
        stack [unit_x $column] $drop_y 4 5
        lappend drop_xs [unit_x $column]
    }
}
lappend track_ys(v2) $drop_y
stack $track_x(v2) $drop_y 3 5
horizontal m5 $track_x(v2) [tcl::mathfunc::max {*}$drop_xs] $drop_y 1.6

vertical m3 $track_x(vo) [tcl::mathfunc::min {*}$track_ys(vo)] $core_top $track_width
foreach track {v2 v1} {
    vertical m3 $track_x($track) [tcl::mathfunc::min {*}$track_ys($track)] \
        [tcl::mathfunc::max {*}$track_ys($track)] $track_width
}

# ports, at the core's edges
set half [expr {$track_width/2}]
pin vdd m1 [expr {$vdd_x - 0.8}] [expr {$core_top - 0.8}] [expr {$vdd_x + 0.8}] $core_top
pin vss m3 $sheet_left $sheet_bottom [expr {$sheet_left + 0.8}] [expr {$sheet_bottom + 0.8}]
foreach inp {in1 in2 in3} {
    pin $inp m2 {*}$input_pin($inp)
}
pin vo m3 [expr {$track_x(vo) - $half}] [expr {$core_top - 0.8}] [expr {$track_x(vo) + $half}] $core_top
pin vbn m3 [expr {$vbn_x - $half}] [expr {$core_top - 0.8}] [expr {$vbn_x + $half}] $core_top

# origin at the lower left corner
select top cell
select area
move to 0 0
select clear
select top cell
puts "alfit_core: [join [lmap value [box size] {magic::i2u $value}] { x }] um"
gds write build/layout/alfit_core.gds
quit -noprompt
