# Headstage layout on sky130A, drawn by Magic from the sized values
package require json

proc read_json {path} {
    if {[catch {
        set handle [open $path]
        set found [json::json2dict [read $handle]]
        close $handle
    } problem]} {
        error "$path: $problem"
    }
    return $found
}

set out [file normalize $env(LAYOUT_DIR)]
set sizes [read_json [file join $out sizes.json]]
if {![info exists env(ROLES)]} { error "ROLES names no roles.json of the design" }
set plan [read_json [file normalize $env(ROLES)]]

cd $out
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
if {abs([magic::i2u 1] - 0.005) > 1e-9} { error "expected a 5 nm internal grid" }
snap internal
drc off

# Geometry

set block_west 0.0
set rail_pitch 0.7
set trunk_pitch 0.8
set finger_gap 0.6
set block_gap 3.0
set cells {}
set rails {}
set extents {}

proc i {x} { expr {int(round($x * 200.0))} }
proc g {x} { expr {round($x * 200.0) / 200.0} }
proc um {n} { expr {$n / 200.0} }
proc max {args} { tcl::mathfunc::max {*}$args }
proc min {args} { tcl::mathfunc::min {*}$args }
proc size {table key} { dict get $::sizes $table $key }

# Sizes
#
# saunter's check of a sizes file (saunter check-sizes, run by the Makefile) has passed every table,
# key, count, grid and least size. What is left here is what this generator alone knows.
# gencell_makecell skips the kit's own size check and draws a size as it stands, so each device
# goes through that check here.

proc refuse {key value reason} { error "sizes: $key = $value: $reason" }

proc kit_check {table generator w l} {
    set parameters [magic::gencell_defaults $generator sky130 [dict create w $w l $l]]
    set checked [sky130::${generator}_check $parameters]
    foreach key {w l} given [list $w $l] {
        set drawn [magic::spice2float [dict get $checked $key]]
        if {abs($drawn - $given) > 1e-6} { refuse $table.$key $given "the kit's $generator generator draws $drawn" }
    }
}

# The xhigh_po and high_po resistors have one generator for each width the kit allows
proc resistor_generator {table model w} {
    if {[info commands sky130::${model}_draw] ne ""} { return $model }
    set generator ${model}_[string map {. p} [format %.2f $w]]
    if {[info commands sky130::${generator}_draw] eq ""} { refuse $table.w $w "the kit has no $generator generator" }
    return $generator
}

# Long resistors are drawn in an odd number of pieces of at most 40 um, each rounded to the grid
proc resistor_pieces {l} {
    set count [expr {int(ceil($l / 40.0))}]
    expr {$count % 2 == 0 ? $count + 1 : $count}
}

proc check_sizes {} {
    dict for {table kind} [dict get $::plan roles] {
        if {![dict exists $::sizes $table]} { continue }
        set model [size $table model]
        set w [size $table w]
        set l [size $table l]
        switch $kind {
            pfet - nfet {
                kit_check $table $model $w $l
            }
            resistor {
                kit_check $table [resistor_generator $table $model $w] $w [g [expr {$l / [resistor_pieces $l]}]]
            }
            capacitor - trim {
                # the arrays are strapped on met4, the top plate of cap_mim_m3_1
                if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
                    refuse $table.model $model "the MIM arrays are drawn for sky130_fd_pr__cap_mim_m3_1 alone"
                }
                kit_check $table $model $w $l
            }
        }
    }
    if {[size pair fingers] % 4} {
        refuse pair.fingers [size pair fingers] "the pair is drawn as two mirrored ABBA rows, so it takes a multiple of four"
    }
}

check_sizes

# Thick-oxide devices need their own taps and keep apart from thin ones
proc thick {table} { regexp {g5v0|05v0|03v3} [size $table model] }
proc tap_kind {table polarity} { expr {[thick $table] ? "mv$polarity" : $polarity} }

proc area {x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2] }

proc rect {layer x1 y1 x2 y2} {
    area [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    set x [g $x]
    set y [g $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The kit's via procedures paint the metal enclosures around the box.
proc via {kind x y} {
    set side [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$side / 2.0}]
    set x [g $x]
    set y [g $y]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# A rail is a horizontal wire that the trunks reach at either end.
proc rail {net y x1 x2 {layer m1}} {
    set half [expr {$layer eq "m4" ? 0.5 : 0.16}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    enrol $net $y $x1 $x2 $layer
}

proc enrol {net y x1 x2 {layer m1}} {
    lappend ::rails [list $net $y $x1 $x2 $layer]
}

# Blocks report their lower edge, and leave their east edge for the trunks
proc done {ytop ybottom xeast} {
    lappend ::extents [list $ytop $ybottom $xeast]
    return $ybottom
}

proc places {from to pitch} {
    set count [expr {int(floor(($to - $from) / $pitch)) + 1}]
    set start [g [expr {($from + $to - ($count - 1) * $pitch) / 2.0}]]
    set found {}
    for {set k 0} {$k < $count} {incr k} { lappend found [expr {$start + $k * $pitch}] }
    return $found
}

proc shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Bounding box in um of the given paint inside an area of the loaded cell
proc probe {types x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $types
    set found [lindex [what -list] 0]
    set bounds [select bbox]
    select clear
    if {$found eq ""} { error "no $types in [cellname list self]" }
    lmap n $bounds {um $n}
}

proc cell_box {} {
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

# Device cells from the kit's generators

proc fet {table side} {
    set model [size $table model]
    set key [list $model [size $table w] [size $table l] $side]
    if {![dict exists $::cells $key]} {
        set name [magic::gencell_makecell sky130::$model w [size $table w] l [size $table l] \
            nf 1 m 1 guard 0 topc [expr {$side eq "up"}] botc [expr {$side eq "down"}] \
            full_metal 0 viasrc 0 viadrn 0 viagate 0]
        load $name
        lassign [cell_box] x1 y1 x2 y2
        set contact pdc,ndc,mvpdc,mvndc
        dict set ::cells $key [dict create name $name box [lmap n [list $x1 $y1 $x2 $y2] {um $n}] \
            drain [probe $contact $x1 $y1 0 $y2] source [probe $contact 0 $y1 $x2 $y2] \
            gate [probe pc $x1 $y1 $x2 $y2]]
        load headstage
    }
    dict get $::cells $key
}

proc finger_width {cell} {
    expr {[lindex [dict get $cell source] 2] - [lindex [dict get $cell drain] 0] + 0.12}
}

proc row_width {specs side} {
    set width 0.0
    foreach spec $specs {
        set width [expr {$width + [finger_width [fet [lindex $spec 0] $side]] + $::finger_gap}]
    }
    return $width
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent [i $x] [i $y]
}

# Rows of single-finger devices
#
# A finger spec is {table gate drain source ?dummy?}. Rows point "up" (gate
# contacts on top, source and drain rails below) or "down". Each device has its
# own diffusion, so that fingers of either half can sit anywhere in the row.

proc place_row {specs side x ytop} {
    set cells [lmap spec $specs {fet [lindex $spec 0] $side}]
    set top [max {*}[lmap cell $cells {lindex [dict get $cell box] 3}]]
    set bottom [min {*}[lmap cell $cells {lindex [dict get $cell box] 1}]]
    set y [g [expr {$ytop - $top}]]
    set placed {}
    foreach spec $specs cell $cells {
        lassign $spec table gate drain source dummy
        set ox [g [expr {$x - [lindex [dict get $cell drain] 0] + 0.06}]]
        place $cell $ox $y
        lappend placed [dict create gate $gate drain $drain source $source dummy [expr {$dummy ne ""}] \
            pad [shifted [dict get $cell gate] $ox $y] \
            dcol [shifted [dict get $cell drain] $ox $y] \
            scol [shifted [dict get $cell source] $ox $y]]
        set x [expr {$ox + [lindex [dict get $cell source] 2] + 0.06 + $::finger_gap}]
    }
    list $placed $x [expr {$y + $bottom}]
}

proc stub {x1 x2 yfrom yrail} {
    if {$yrail < $yfrom} {
        rect li $x1 [expr {$yrail - 0.165}] $x2 $yfrom
    } else {
        rect li $x1 $yfrom $x2 [expr {$yrail + 0.165}]
    }
    via mcon [expr {($x1 + $x2) / 2.0}] $yrail
}

proc wire_row {placed side gate_rails sd_rails} {
    foreach finger $placed {
        lassign [dict get $finger pad] px1 py1 px2 py2
        lassign [dict get $finger dcol] dx1 dy1 dx2 dy2
        lassign [dict get $finger scol] sx1 sy1 sx2 sy2
        set up [expr {$side eq "up"}]
        if {[dict get $finger dummy]} {
            # gate, drain and source of a dummy joined in li over its gate end
            if {$up} {
                rect li $dx1 [expr {$dy2 - 0.1}] $sx2 $py2
            } else {
                rect li $dx1 $py1 $sx2 [expr {$dy1 + 0.1}]
            }
        } else {
            set xc [g [expr {($px1 + $px2) / 2.0}]]
            set rail [dict get $gate_rails [dict get $finger gate]]
            stub [expr {$xc - 0.085}] [expr {$xc + 0.085}] [expr {$up ? $py1 : $py2}] $rail
        }
        stub $dx1 $dx2 [expr {$up ? $dy2 : $dy1}] [dict get $sd_rails [dict get $finger drain]]
        stub $sx1 $sx2 [expr {$up ? $sy2 : $sy1}] [dict get $sd_rails [dict get $finger source]]
    }
}

proc nets_of {specs roles} {
    set found {}
    foreach spec $specs {
        lassign $spec table gate drain source dummy
        foreach role $roles {
            if {$role eq "gate" && $dummy ne ""} { continue }
            lappend found [set $role]
        }
    }
    lsort -unique $found
}

# Strip of substrate or well taps under a rail
proc tap_strip {kind net y x1 x2} {
    rect ${kind}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    foreach x [places [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0.34] { square ${kind}sc $x $y 0.17 }
    foreach x [places [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0.38] { via mcon $x $y }
}

# Closed guard ring of tap, licon, li, mcon and met1. Each kind of cut runs at
# its minimum pitch on its own rectangle, a whole number of pitches on a side
# and centred within 0.09 um of the tap centreline, so cuts sit on every corner
# and no gap is wider than the spacing rule.
proc guard_ring {kind x1 y1 x2 y2} {
    foreach {layer half} [list ${kind}sd 0.25 li 0.275 m1 0.3] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach {cut pitch} [list ${kind}sc 0.34 mcon 0.36] {
        set across [expr {int(round(($x2 - $x1) / $pitch))}]
        set along [expr {int(round(($y2 - $y1) / $pitch))}]
        set cx1 [g [expr {($x1 + $x2 - $across * $pitch) / 2.0}]]
        set cy1 [g [expr {($y1 + $y2 - $along * $pitch) / 2.0}]]
        set points {}
        for {set k 0} {$k <= $across} {incr k} {
            set x [expr {$cx1 + $k * $pitch}]
            lappend points $x $cy1 $x [expr {$cy1 + $along * $pitch}]
        }
        for {set k 1} {$k < $along} {incr k} {
            set y [expr {$cy1 + $k * $pitch}]
            lappend points $cx1 $y [expr {$cx1 + $across * $pitch}] $y
        }
        foreach {x y} $points {
            if {$cut eq "mcon"} { via mcon $x $y } else { square $cut $x $y 0.17 }
        }
    }
}

proc licon_pitches {length} {
    expr {ceil($length / 0.34 - 1e-6) * 0.34}
}

# Rails stacked below the edge y with the given clearance: {net centre} and the new lower edge
proc stack {nets y clearance} {
    set found {}
    set edge $y
    set centre [expr {$y - $clearance - 0.16}]
    foreach net $nets {
        dict set found $net $centre
        set edge [expr {$centre - 0.16}]
        set centre [expr {$centre - $::rail_pitch}]
    }
    list $found $edge
}

# Transistor block
#
# rows holds one or two finger lists, the second drawn upside down below the
# first. frame is plain (substrate), nwell, ring (own n-well inside a tap ring
# on ring_net) or dnwell (isolated p-well in an n-well ring on ring_net).
# taps is {kind net} for strips of taps along the top and bottom, or for a
# ring frame the kind of its taps alone.

proc mos_block {ytop rows frame {taps {}} {ring_net {}}} {
    switch $frame {
        ring {
            set ring_x1 [expr {$::block_west + 1.2}]
            set ring_y2 [expr {$ytop - 0.8}]
            set cx [expr {$ring_x1 + 1.5}]
            set y [expr {$ring_y2 - 1.2}]
        }
        dnwell {
            set well_x1 [expr {$::block_west + 0.5}]
            set well_y2 [expr {$ytop - 0.5}]
            set cx [expr {$well_x1 + 2.5}]
            set y [expr {$well_y2 - 2.0}]
        }
        default {
            set cx [expr {$::block_west + 1.0}]
            set y [expr {$ytop - 0.4}]
        }
    }
    set content_top $y

    # taps, rows and their rails, top to bottom
    set strips {}
    if {$frame eq "ring"} {
        set ring_kind $taps
        set taps {}
    }
    if {$taps ne ""} {
        lappend strips [expr {$y - 0.25}]
        set y [expr {$y - 0.5}]
    }
    set plan {}
    set east $cx
    foreach specs $rows side {up down} {
        if {$specs eq ""} { continue }
        set gate_nets [nets_of $specs gate]
        set sd_nets [nets_of $specs {drain source}]
        if {$side eq "up"} {
            lassign [stack [lreverse $gate_nets] $y 0.38] gate_rails y
            lassign [place_row $specs up $cx [expr {$y - 0.45}]] placed end y
            lassign [stack $sd_nets $y 0.45] sd_rails y
        } else {
            lassign [stack [lreverse $sd_nets] $y 0.38] sd_rails y
            lassign [place_row $specs down $cx [expr {$y - 0.45}]] placed end y
            lassign [stack $gate_nets $y 0.45] gate_rails y
        }
        set east [max $east $end]
        lappend plan [list $placed $side $gate_rails $sd_rails]
    }
    if {$taps ne ""} {
        lappend strips [expr {$y - 0.63}]
        set y [expr {$y - 0.88}]
    }
    set content_bottom $y
    set east [expr {$east - $::finger_gap}]

    # where the rails start and end
    switch $frame {
        ring {
            set ring_x2 [expr {$ring_x1 + [licon_pitches [expr {$east + 1.5 - $ring_x1}]]}]
            set ring_y1 [expr {$ring_y2 - [licon_pitches [expr {$ring_y2 - $content_bottom + 1.2}]]}]
            set west [expr {$ring_x1 + 0.65}]
            set east [expr {$ring_x2 - 0.65}]
        }
        dnwell {
            set west [expr {$cx - 0.6}]
            set east [expr {$east + 0.6}]
        }
        default {
            set west $::block_west
            set east [expr {$east + 0.5}]
        }
    }

    # stubs and rails
    set inside [expr {$west + 0.2}]
    set outside [expr {$::block_west + 0.5}]
    foreach row $plan {
        lassign $row placed side gate_rails sd_rails
        wire_row $placed $side $gate_rails $sd_rails
        foreach {net yrail} [concat $gate_rails $sd_rails] {
            if {$frame ne "ring"} {
                rail $net $yrail $west $east
            } else {
                # leave the ring on met2
                rect m1 $west [expr {$yrail - 0.16}] $east [expr {$yrail + 0.16}]
                via via1 $inside $yrail
                rect m2 [expr {$outside - 0.13}] [expr {$yrail - 0.18}] [expr {$inside + 0.13}] [expr {$yrail + 0.18}]
                via via1 $outside $yrail
                enrol $net $yrail $outside $east
            }
        }
    }
    foreach ystrip $strips {
        lassign $taps kind net
        tap_strip $kind $net $ystrip [expr {$cx - 0.5}] [expr {$east - 0.3}]
        rail $net $ystrip $west $east
    }

    # wells
    switch $frame {
        nwell {
            rect nwell [expr {$cx - 0.9}] [expr {$content_bottom - 0.4}] [expr {$east + 0.4}] [expr {$content_top + 0.4}]
            return [done $ytop [expr {$content_bottom - 0.4}] [expr {$east + 0.4}]]
        }
        ring {
            guard_ring $ring_kind $ring_x1 $ring_y1 $ring_x2 $ring_y2
            rect nwell [expr {$ring_x1 - 0.6}] [expr {$ring_y1 - 0.6}] [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
            rail $ring_net $ring_y1 $::block_west $ring_x1
            return [done $ytop [expr {$ring_y1 - 0.8}] [expr {$ring_x2 + 0.6}]]
        }
        dnwell {
            set well_x2 [expr {$east + 2.0}]
            set well_y1 [expr {$content_bottom - 2.0}]
            area $well_x1 $well_y1 $well_x2 $well_y2
            sky130::deep_nwell_draw
            set ybottom [expr {$well_y1 - 0.03}]
            foreach x [places [expr {$well_x1 + 0.5}] [expr {$well_x2 - 0.5}] 0.38] { via mcon $x $ybottom }
            rail $ring_net $ybottom $::block_west [expr {$well_x2 - 0.3}]
            return [done $ytop [expr {$well_y1 - 0.5}] [expr {$well_x2 + 0.5}]]
        }
        default {
            return [done $ytop $content_bottom $east]
        }
    }
}

# Poly resistor of a table, split into an odd number of equal pieces in series when long
proc resistor_block {ytop table low_net high_net} {
    set w [size $table w]
    set l [size $table l]
    set count [resistor_pieces $l]
    set name [magic::gencell_makecell sky130::[resistor_generator $table [size $table model] $w] w $w l [g [expr {$l / $count}]] guard 0]
    load $name
    lassign [cell_box] x1 y1 x2 y2
    set box [lmap n [list $x1 $y1 $x2 $y2] {um $n}]
    set top_pad [probe metal1 $x1 0 $x2 $y2]
    set bottom_pad [probe metal1 $x1 $y1 $x2 0]
    load headstage

    set cx [expr {$::block_west + 2.0}]
    set pitch [expr {[lindex $box 2] - [lindex $box 0] + 1.5}]
    set east [expr {$cx + $count * $pitch - 1.5 + 0.5}]
    set upper [expr {$ytop - 0.45}]
    set oy [g [expr {$upper - 2.5 - [lindex $box 3]}]]
    set pads {}
    for {set k 0} {$k < $count} {incr k} {
        set ox [g [expr {$cx - [lindex $box 0] + $k * $pitch}]]
        place [dict create name $name] $ox $oy
        lappend pads [list [shifted $top_pad $ox $oy] [shifted $bottom_pad $ox $oy]]
    }

    # pieces joined alternately at the bottom and the top
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $pads $k $end] ax1 ay1 ax2 ay2
        lassign [lindex $pads [expr {$k + 1}] $end] bx1 by1 bx2 by2
        set yc [expr {($ay1 + $ay2) / 2.0}]
        rect m1 $ax1 [expr {$yc - 0.16}] $bx2 [expr {$yc + 0.16}]
    }
    lassign [lindex $pads 0 0] ax1 ay1 ax2 ay2
    rail $low_net [g [expr {($ay1 + $ay2) / 2.0}]] $::block_west $ax2
    lassign [lindex $pads end 1] bx1 by1 bx2 by2
    set ylow [expr {$oy + [lindex $box 1] - 0.6}]
    rect m1 $bx1 [expr {$ylow - 0.16}] $bx2 [expr {$by1 + 0.1}]
    rail $high_net $ylow $::block_west $bx2

    # substrate taps above and below
    set lower [expr {$ylow - 0.16 - 2.0 - 0.25}]
    foreach ystrip [list [expr {$upper + 0.2}] $lower] {
        tap_strip p VSS $ystrip [expr {$cx - 0.5}] $east
        rail VSS $ystrip $::block_west $east
    }
    done $ytop [expr {$lower - 0.45}] $east
}

# MIM capacitors
#
# Each group is {table units bottom_net}, drawn as columns of equal units from
# west to east. The first group takes about as many columns as rows, and later
# groups put as many units in a column as fit in its height. Top plates join on
# one met4 strap on the top_side of the array. Each group's bottom plates join
# on a strap of their own on the other side, stacked away from the array in
# group order and ending at the group's last column, so no drop crosses the
# strap of another group.

proc mim {table count} {
    set key [list $table $count]
    if {![dict exists $::cells $key]} {
        set name [magic::gencell_makecell sky130::[size $table model] w [size $table w] l [size $table l] \
            nx 1 ny $count]
        load $name
        lassign [cell_box] x1 y1 x2 y2
        dict set ::cells $key [dict create name $name box [lmap n [list $x1 $y1 $x2 $y2] {um $n}] \
            plate [probe mimcap $x1 $y1 $x2 $y2] contact [probe via3 $x1 $y1 $x2 $y2]]
        load headstage
    }
    dict get $::cells $key
}

proc mim_height {table count} {
    lassign [dict get [mim $table $count] box] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc spread {units columns} {
    set counts {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend counts [expr {$units / $columns + ($c < $units % $columns ? 1 : 0)}]
    }
    return $counts
}

proc cap_block {ytop top_net top_side groups} {
    set columns {}
    set height 0.0
    foreach group $groups {
        lassign $group table units bottom_net
        if {$columns eq ""} {
            set counts [spread $units [expr {int(ceil(sqrt($units)))}]]
            set height [max {*}[lmap count $counts {mim_height $table $count}]]
        } else {
            set most 1
            while {$most < $units && [mim_height $table [expr {$most + 1}]] <= $height + 1e-6} { incr most }
            set counts [spread $units [expr {($units + $most - 1) / $most}]]
        }
        foreach count $counts { lappend columns [list $table $count $bottom_net] }
    }
    set bottom_nets {}
    foreach group $groups { lappend bottom_nets [lindex $group 2] }

    # strap centres, the first bottom strap nearest the array
    set clearance [expr {0.5 + 1.5}]
    set pitch 1.6
    set stacked [expr {([llength $bottom_nets] - 1) * $pitch}]
    if {$top_side eq "up"} {
        set top_strap [expr {$ytop - 0.5}]
        set array_top [expr {$top_strap - $clearance}]
        set array_bottom [expr {$array_top - $height}]
        set near [expr {$array_bottom - $clearance}]
        set step [expr {-$pitch}]
        set lowest [expr {$near - $stacked}]
    } else {
        set near [expr {$ytop - 0.5 - $stacked}]
        set array_top [expr {$near - $clearance}]
        set array_bottom [expr {$array_top - $height}]
        set top_strap [expr {$array_bottom - $clearance}]
        set step $pitch
        set lowest $top_strap
    }
    set straps {}
    foreach net $bottom_nets {
        dict set straps $net $near
        set near [expr {$near + $step}]
    }

    # columns and their drops
    set x [expr {$::block_west + 2.5}]
    set east $x
    set ends {}
    foreach column $columns {
        lassign $column table count bottom_net
        set cell [mim $table $count]
        lassign [dict get $cell box] x1 y1 x2 y2
        set ox [g [expr {$x - $x1}]]
        set oy [g [expr {$array_bottom - $y1}]]
        place $cell $ox $oy
        lassign [shifted [dict get $cell plate] $ox $oy] px1 py1 px2 py2
        lassign [shifted [dict get $cell contact] $ox $oy] vx1 vy1 vx2 vy2
        set pc [g [expr {($px1 + $px2) / 2.0}]]
        set bottom_strap [dict get $straps $bottom_net]
        if {$top_side eq "up"} {
            rect m4 [expr {$pc - 0.5}] [expr {$py2 - 1.0}] [expr {$pc + 0.5}] $top_strap
            rect m4 [expr {$vx1 - 0.08}] $bottom_strap [expr {$vx2 + 0.08}] [expr {$vy1 + 0.5}]
        } else {
            rect m4 [expr {$pc - 0.5}] $top_strap [expr {$pc + 0.5}] [expr {$py1 + 1.0}]
            rect m4 [expr {$vx1 - 0.08}] [expr {$vy2 - 0.5}] [expr {$vx2 + 0.08}] $bottom_strap
        }
        dict set ends $bottom_net [expr {$vx2 + 0.6}]
        set east [max $east [expr {$vx2 + 0.6}]]
        set x [expr {$ox + $x2 + 2.0}]
    }
    rail $top_net $top_strap [expr {$::block_west + 2.0}] $east m4
    dict for {net ystrap} $straps {
        rail $net $ystrap [expr {$::block_west + 2.0}] [dict get $ends $net] m4
    }
    done $ytop [expr {$lowest - 0.5}] $east
}

# Fingers of each block

proc pair_rows {} {
    set count [size pair fingers]
    set in {pair IN x0 tail}
    set vcm {pair VCM x1 tail}
    set dummy {pair tail tail tail dummy}
    set upper [list $dummy]
    set lower [list $dummy]
    for {set k 0} {$k < $count} {incr k} {
        set first [expr {$k % 4 == 0 || $k % 4 == 3}]
        lappend upper [expr {$first ? $in : $vcm}]
        lappend lower [expr {$first ? $vcm : $in}]
    }
    list [lappend upper $dummy] [lappend lower $dummy]
}

proc repeated {count spec} {
    lrepeat [expr {int($count)}] $spec
}

# Thin-oxide fingers first, then thick ones, as separate groups
proc by_oxide {specs} {
    set thin {}
    set thick {}
    foreach spec $specs {
        if {[thick [lindex $spec 0]]} { lappend thick $spec } else { lappend thin $spec }
    }
    lsearch -all -inline -not -exact [list $thin $thick] {}
}

# Split one list of fingers over two rows when a single row would be too wide
proc folded {specs} {
    if {[row_width $specs up] < 45.0 || [llength $specs] < 2} { return [list $specs] }
    set half [expr {([llength $specs] + 1) / 2}]
    list [lrange $specs 0 [expr {$half - 1}]] [lrange $specs $half end]
}

# Top cell

load headstage
set bits {}
for {set bit [expr {[size trim bits] - 1}]} {$bit >= 0} {incr bit -1} { lappend bits $bit }

# trim switches, an inverter and two transmission gates a bit
set trim_p {}
set trim_n {}
foreach bit $bits {
    set code "TRIM\[$bit\]"
    foreach spec [list [list trim_p $code trimb$bit VDD] [list trim_p trimb$bit FB plate$bit] \
            [list trim_p $code plate$bit VCM]] {
        lappend trim_p {*}[repeated [size trim_p fingers] $spec]
    }
    foreach spec [list [list trim_n $code trimb$bit VSS] [list trim_n $code FB plate$bit] \
            [list trim_n trimb$bit plate$bit VCM]] {
        lappend trim_n {*}[repeated [size trim_n fingers] $spec]
    }
}
set y 0.0
set y [expr {[mos_block $y [folded $trim_p] nwell [list [tap_kind trim_p n] VDD]] - $block_gap}]
set y [expr {[mos_block $y [folded $trim_n] plain [list [tap_kind trim_n p] VSS]] - $block_gap}]

# C_F and its trim units share the IN strap along the bottom
set feedback [list [list cf [size cf units] FB]]
foreach bit $bits { lappend feedback [list trim [expr {2 ** $bit}] plate$bit] }
set y [expr {[cap_block $y IN down $feedback] - $block_gap}]

# reset T-switch, with S1 from [switch_in] where the sizes give one
set s1 [expr {[dict exists $sizes switch_in] ? "switch_in" : "switch"}]
set s1_fingers [repeated [size $s1 fingers] [list $s1 RST IN mid]]
set s2_s3 [concat [repeated [size switch fingers] {switch RST FB mid}] [repeated [size switch fingers] {switch RSTB mid VCM}]]
set s2_p [repeated [size switch_p fingers] {switch_p RSTB FB mid}]
set y [expr {[mos_block $y [folded $s1_fingers] dnwell [list [tap_kind $s1 p] VCM] VDD] - $block_gap}]
set y [expr {[mos_block $y [folded $s2_s3] plain [list [tap_kind switch p] VSS]] - $block_gap}]
set y [expr {[mos_block $y [folded $s2_p] nwell [list [tap_kind switch_p n] VDD]] - $block_gap}]

set y [expr {[mos_block $y [pair_rows] ring [tap_kind pair n] tail] - $block_gap}]
set pmos [concat [repeated [size tail fingers] {tail IBIAS tail VDD}] \
    [repeated [size bias fingers] {bias IBIAS IBIAS VDD}] \
    [repeated [size load2 fingers] {load2 fg OUT VDD}]]
foreach group [by_oxide $pmos] {
    set kind [tap_kind [lindex $group 0 0] n]
    set y [expr {[mos_block $y [folded $group] nwell [list $kind VDD]] - $block_gap}]
}
set nmos [concat [repeated [size mirror fingers] {mirror x0 x0 VSS}] \
    [repeated [size mirror fingers] {mirror x0 x1 VSS}] \
    [repeated [size stage2 fingers] {stage2 x1 OUT VSS}]]
foreach group [by_oxide $nmos] {
    set kind [tap_kind [lindex $group 0 0] p]
    set y [expr {[mos_block $y [folded $group] plain [list $kind VSS]] - $block_gap}]
}
set y [expr {[resistor_block $y rz x1 z] - $block_gap}]
set y [expr {[cap_block $y z up [list [list cc [size cc units] OUT]]] - $block_gap}]

# class-AB coupling: rb from IBIAS to mp7's gate fg, and cb from fg to x1
set y [expr {[resistor_block $y rb IBIAS fg] - $block_gap}]
set y [cap_block $y fg up [list [list cb [size cb units] x1]]]

# Trunks
#
# Nets that reach more than one rail get a vertical met2 trunk. Most run west
# of the blocks, with IN on the track next to them. The reset clocks and the
# trim controls run east, so that RST and RSTB never cross the summing node.

set ports {VDD VSS IN VCM OUT FB RST RSTB IBIAS}
set east_nets {RST RSTB}
foreach bit $bits {
    lappend ports "TRIM\[$bit\]"
    lappend east_nets "TRIM\[$bit\]" trimb$bit
}
set west_order {IN VCM FB mid tail x1 x0 z fg OUT IBIAS VDD VSS}
set by_net {}
foreach entry $rails { dict lappend by_net [lindex $entry 0] $entry }

set west_trunks {}
set east_trunks {}
foreach net [concat $west_order [lsort [dict keys $by_net]]] {
    if {![dict exists $by_net $net] || [llength [dict get $by_net $net]] < 2} { continue }
    if {$net in $east_nets} {
        if {$net ni $east_trunks} { lappend east_trunks $net }
    } elseif {$net ni $west_trunks} {
        lappend west_trunks $net
    }
}

# height a trunk takes, with room to the next one on its track
proc trunk_span {net} {
    set ys [lmap entry [dict get $::by_net $net] {lindex $entry 1}]
    list [expr {[min {*}$ys] - 1.0}] [expr {[max {*}$ys] + 1.0}]
}

proc overlap {a b} {
    expr {[lindex $a 0] < [lindex $b 1] && [lindex $a 1] > [lindex $b 0]}
}

# West trunks take the innermost track that is free over their length, so
# nets of blocks far apart can share one.
set trunk_x {}
set tracks {}
foreach net $west_trunks {
    set span [trunk_span $net]
    set track 0
    foreach spans $tracks {
        if {[lsearch -exact [lmap other $spans {overlap $span $other}] 1] < 0} { break }
        incr track
    }
    if {$track == [llength $tracks]} { lappend tracks {} }
    lset tracks $track [concat [lindex $tracks $track] [list $span]]
    dict set trunk_x $net [expr {$block_west - 1.5 - $track * $trunk_pitch}]
}

# East trunks that overlap in height form a group beside the blocks it spans
set groups {}
foreach net $east_trunks {
    set span [trunk_span $net]
    set members [list $net]
    set kept {}
    foreach group $groups {
        lassign $group low high nets
        if {[overlap $span [list $low $high]]} {
            set span [list [min [lindex $span 0] $low] [max [lindex $span 1] $high]]
            set members [concat $nets $members]
        } else {
            lappend kept $group
        }
    }
    set groups [lappend kept [concat $span [list $members]]]
}
foreach group $groups {
    lassign $group low high nets
    set edge $block_west
    foreach extent $extents {
        lassign $extent ytop ybottom xeast
        if {$ybottom <= $high && $ytop >= $low} { set edge [max $edge $xeast] }
    }
    set track 0
    foreach net $nets {
        dict set trunk_x $net [expr {$edge + 1.5 + $track * $trunk_pitch}]
        incr track
    }
}

dict for {net x} $trunk_x {
    set ys {}
    foreach entry [dict get $by_net $net] {
        lassign $entry net yrail x1 x2 layer
        lappend ys $yrail
        if {$layer eq "m4"} {
            via via2 $x $yrail
            via via3 [expr {$x + 0.95}] $yrail
            rect m3 [expr {$x - 0.2}] [expr {$yrail - 0.3}] [expr {$x + 1.15}] [expr {$yrail + 0.3}]
            rect m4 [expr {$x + 0.7}] [expr {$yrail - 0.5}] $x1 [expr {$yrail + 0.5}]
        } elseif {$net in $east_nets} {
            rect m1 $x2 [expr {$yrail - 0.16}] [expr {$x + 0.2}] [expr {$yrail + 0.16}]
            via via1 $x $yrail
        } else {
            rect m1 [expr {$x - 0.2}] [expr {$yrail - 0.16}] $x1 [expr {$yrail + 0.16}]
            via via1 $x $yrail
        }
    }
    rect m2 [expr {$x - 0.16}] [expr {[min {*}$ys] - 0.3}] [expr {$x + 0.16}] [expr {[max {*}$ys] + 0.3}]
}

# Port labels, on the trunk or else on the one rail
set index 0
foreach net $ports {
    incr index
    if {[dict exists $trunk_x $net]} {
        set ys [lmap entry [dict get $by_net $net] {lindex $entry 1}]
        set x [dict get $trunk_x $net]
        set yl [g [expr {([min {*}$ys] + [max {*}$ys]) / 2.0}]]
        set layer metal2
    } else {
        lassign [lindex [dict get $by_net $net] 0] net yl x1 x2 layer
        set x [expr {$net in $east_nets ? $x2 - 0.3 : $x1 + 0.3}]
        set layer [dict get {m1 metal1 m4 metal4} $layer]
    }
    area [expr {$x - 0.1}] [expr {$yl - 0.1}] [expr {$x + 0.1}] [expr {$yl + 0.1}]
    label $net center $layer
    select clear
    select area labels
    port make $index
    select clear
}

select top cell
puts "headstage: [lmap n [box values] {um $n}] um"
writeall force headstage {*}[cellname list children headstage]
gds write headstage.gds
quit -noprompt
