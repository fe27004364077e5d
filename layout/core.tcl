units internal
snap internal
drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out

# Magic leaves the poly resistors' implant (86/20) out of every GDS after the first one written
# in a session, so each run writes one cell, the one named in LAYOUT_CELL
set written [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "core"}]
proc write_cell {cell} {
    global out written
    if {$cell eq $written} {
        load $cell
        gds write $out/$cell.gds
        quit -noprompt
    }
}

# grid and wiring sizes, in Magic internal units of 5 nm
set unit_max_w 5.0
set via1 52
set via2 56
set via3 64
set track_w 70
set track_pitch 140
set column_w 70
set column_pitch 160
set row_margin 240
set made 0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $size - $half}] [expr {$y + $size - $half}]
}

proc internal {microns} {
    return [expr {round($microns * 200)}]
}

# device tables
# mos: name model w l drain gate source body units (split along w)
# cap: name cap_mim w l top bottom units (split along l)
# res: name res_high_po_0p69 w l end end body units (in series, split along l)

proc kind {model} {
    if {$model eq "cap_mim"} { return c }
    if {[string match "res_*" $model]} { return r }
    if {[string match "*pfet*" $model]} { return p }
    return n
}

proc mos_kind {model} {
    return [kind $model]
}

proc unit_sizes {entry} {
    lassign $entry name model w l
    set units [lindex $entry end]
    if {[kind $model] in {c r}} {
        return [list $w [expr {$l / double($units)}]]
    }
    return [list [expr {$w / double($units)}] $l]
}

# the nets of one unit, with every net tied off in a dummy
proc unit_nets {entry dummy {index 0}} {
    lassign $entry name model
    set units [lindex $entry end]
    switch [kind $model] {
        c {
            set nets [lrange $entry 4 5]
            if {$dummy} { set nets {vss vss} }
        }
        r {
            lassign [lrange $entry 4 6] first last body
            set a [expr {$index == 0 ? $first : "[string tolower $name]_$index"}]
            set b [expr {$index == $units - 1 ? $last : "[string tolower $name]_[expr {$index + 1}]"}]
            set nets [list $a $b $body]
            if {$dummy} { set nets {vss vss vss} }
        }
        default {
            set nets [lrange $entry 4 7]
            if {$dummy} {
                set tie [expr {[kind $model] eq "p" ? "vddd" : "vss"}]
                set nets [list $tie $tie $tie $tie]
            }
        }
    }
    return $nets
}

proc generator {model} {
    if {$model eq "cap_mim"} { return sky130_fd_pr__cap_mim_m3_1 }
    return sky130_fd_pr__$model
}

# one unit with its lower left corner at x y; returns {width height}
proc make_unit {instance entry x y} {
    lassign $entry name model
    lassign [unit_sizes $entry] w l
    set gen [generator $model]
    set params [sky130::${gen}_defaults]
    dict set params w $w
    dict set params l $l
    if {$model eq "cap_mim"} {
        # the generator's own floor of 2 um is above the rule's
        dict set params wmin 1.0
        dict set params lmin 1.0
    } elseif {[kind $model] eq "r"} {
        dict set params viagt 100
    } else {
        dict set params nf 1
        dict set params viagt 100
    }
    # each unit is made in a clear place, because Magic refuses a copy on top of an identical one
    global made
    incr made
    box values 0 [expr {-400000 - 4000 * $made}] 0 [expr {-400000 - 4000 * $made}]
    magic::gencell sky130::$gen $instance {*}$params
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - $x1}]
    move n [expr {$y - $y1}]
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# terminals of a unit centred at cx cy, each {net x y layer}: m1 gets a via1 and an m2 stub,
# m4 a stub of its own; with draw set, the m1 landings are painted too, and flip -1 mirrors the unit
proc unit_terminals {entry dummy cx cy {draw 0} {flip 1} {index 0}} {
    lassign $entry name model
    lassign [unit_sizes $entry] w l
    set nets [unit_nets $entry $dummy $index]
    set half_w [expr {round($w * 100)}]
    set half_l [expr {round($l * 100)}]
    if {[kind $model] eq "r"} {
        lassign $nets top bottom body
        set top_y [expr {$cy + $half_l + 200}]
        set bottom_y [expr {$cy - $half_l - 200}]
        set ring_y [expr {$cy + $half_l + 529}]
        if {$draw} {
            # lower end carried out beside the body
            rect metal1 $cx [expr {$bottom_y - 26}] [expr {$cx + 298}] [expr {$bottom_y + 26}]
            rect metal1 [expr {$cx - 158}] [expr {$ring_y - 32}] [expr {$cx - 82}] [expr {$ring_y + 32}]
        }
        return [list [list $top $cx [expr {$top_y - 100}] m1] [list $bottom [expr {$cx + 260}] $bottom_y m1] \
                    [list $body [expr {$cx - 120}] $ring_y m1]]
    }
    if {$model eq "cap_mim"} {
        lassign $nets top bottom
        return [list [list $top [expr {$cx - $flip * 146}] $cy m4] \
                    [list $bottom [expr {$cx + $flip * ($half_w + 134)}] $cy m4]]
    }

    lassign $nets drain gate source body
    set lift [expr {[mos_kind $model] eq "p" ? 9 : 0}]
    set sd_x [expr {$flip * ($half_l + 29)}]
    set side_x [expr {$flip * ($half_l + 115)}]
    set sd_y [expr {$cy + $half_w - 42}]
    set gate_y [expr {$cy + $half_w + 55 + $lift}]
    set low_gate_y [expr {$cy - $half_w - 55 - $lift}]
    set ring_y [expr {$cy + $half_w + 157 + $lift}]

    if {$draw} {
        # gate pad carried past the drain, ring bar widened under the body via
        foreach x [list [expr {$cx - $sd_x}] [expr {$cx + $sd_x}]] {
            rect metal1 [expr {$x - 26}] [expr {$sd_y - 32}] [expr {$x + 26}] [expr {$sd_y + 32}]
        }
        rect metal1 $cx [expr {$gate_y - 26}] [expr {$cx + $side_x + $flip * 38}] [expr {$gate_y + 26}]
        rect metal1 [expr {$cx - $side_x - 38}] [expr {$ring_y - 32}] [expr {$cx - $side_x + 38}] [expr {$ring_y + 32}]

        # the unused lower gate pad is too small alone
        rect metal1 [expr {$cx - $flip * 29}] [expr {$low_gate_y - 23}] [expr {$cx + $side_x}] [expr {$low_gate_y + 23}]
    }

    return [list \
        [list $source [expr {$cx - $sd_x}] $sd_y m1] \
        [list $drain [expr {$cx + $sd_x}] $sd_y m1] \
        [list $gate [expr {$cx + $side_x}] $gate_y m1] \
        [list $body [expr {$cx - $side_x}] $ring_y m1]]
}

# space between neighbours in a row
proc gap {left right} {
    if {$left eq ""} { return 0 }
    lassign $left left_model left_body
    lassign $right right_model right_body
    if {$left_model eq "cap_mim" || $right_model eq "cap_mim"} { return 240 }
    if {[kind $left_model] eq "r" || [kind $right_model] eq "r"} { return 240 }
    if {[mos_kind $left_model] ne [mos_kind $right_model]} { return 300 }
    if {[mos_kind $left_model] eq "p" && $left_body ne $right_body} { return 280 }
    return 0
}

# a row token is NAME (every unit left) or NAME:COUNT
proc expand_row {tokens table used_var} {
    upvar $used_var used
    set units {}
    foreach token $tokens {
        lassign [split $token :] name count
        set entry [dict get $table $name]
        set total [lindex $entry end]
        if {![info exists used($name)]} { set used($name) 0 }
        if {$count eq ""} { set count [expr {$total - $used($name)}] }
        for {set k 0} {$k < $count} {incr k} {
            if {$used($name) >= $total} { error "row asks for more units of $name than $total" }
            lappend units [list $name $used($name)]
            incr used($name)
        }
    }
    return $units
}

# tracks of one channel, packed from the left; a span may be several intervals, which share a track
proc pack_tracks {spans} {
    set tracks {}
    set assigned {}
    foreach span [lsort -integer -index 1 $spans] {
        set nets [lindex $span 0]
        set pieces [lrange $span 2 end]
        set found -1
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            set free 1
            foreach used [lindex $tracks $k] {
                lassign $used a b
                foreach {left right} [join $pieces] {
                    if {$left < $b + 120 && $right > $a - 120} { set free 0 }
                }
            }
            if {$free} { set found $k; break }
        }
        if {$found < 0} {
            set found [llength $tracks]
            lappend tracks {}
        }
        set occupied [lindex $tracks $found]
        foreach net $nets piece $pieces {
            lappend occupied $piece
            lappend assigned [list $net $found {*}$piece]
        }
        lset tracks $found $occupied
    }
    return [list [llength $tracks] $assigned]
}

# the m3 piece of a span, at least a via landing long; about an axis it grows on both sides alike
proc track_piece {span {axis ""}} {
    lassign $span left right
    if {$axis ne "" && $right - $left < 70} {
        set middle [expr {($left + $right) / 2}]
        return [list [expr {$middle - 80}] [expr {$middle + 80}]]
    }
    return [list [expr {$left - 45}] [expr {max($right + 45, $left - 45 + 160)}]]
}

# spans of each net over its terminals in one channel, out to its columns; a net and its partner
# are packed as one. With an axis (a mirrored row) a net without a partner also spans its mirror image,
# and a pair whose spans meet takes two tracks of its own at the top of the channel between grounded
# shields, the lower net's stubs raised to the upper track, so that both nets see the same crossings.
# Each net in shielded takes a track of its own above all others, between shields as well, and as long
# as the longest of them there, carried on towards middle.
# Returns the track count, the spans on their tracks, the raised nets and the shields.
proc channel_tracks {terminals column_of partner {axis ""} {shield_columns {}} {shielded {}} {middle 0}} {
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
            if {[dict exists $column_of $net]} {
                foreach cx [dict get $column_of $net] {
                    lassign [dict get $spans $net] left right
                    dict set spans $net [list [expr {min($left, $cx)}] [expr {max($right, $cx)}]]
                }
            }
        }
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    }
    if {$axis ne ""} {
        dict for {net span} $spans {
            if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} { continue }
            lassign $span left right
            dict set spans $net [list [expr {min($left, 2 * $axis - $right)}] [expr {max($right, 2 * $axis - $left)}]]
        }
    }

    set own {}
    foreach net $shielded {
        if {[dict exists $spans $net]} {
            dict set own $net [dict get $spans $net]
            dict unset spans $net
        }
    }

    set list {}
    set done {}
    set close {}
    dict for {net span} $spans {
        if {$net in $done} { continue }
        set piece [track_piece $span $axis]
        if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} {
            set other [dict get $partner $net]
            set other_piece [track_piece [dict get $spans $other] $axis]
            lassign $piece a b
            lassign $other_piece c d
            if {$a < $d + 120 && $b > $c - 120} {
                if {$axis eq ""} {
                    lappend list [list [list $net] $a $piece]
                } else {
                    lappend close [lsort [list $net $other]]
                    lappend done $other
                }
            } else {
                lappend list [list [list $net $other] [expr {min($a, $c)}] $piece $other_piece]
                lappend done $other
            }
        } else {
            lappend list [list [list $net] [lindex $piece 0] $piece]
        }
    }
    lassign [pack_tracks $list] tracks assigned
    set raised {}
    set shields {}
    if {[llength $close]} {
        set lefts {}
        set rights {}
        foreach pair $close {
            foreach net $pair {
                lassign [track_piece [dict get $spans $net] $axis] a b
                lappend lefts $a
                lappend rights $b
            }
        }
        foreach cx $shield_columns {
            lappend lefts [expr {$cx - 80}]
            lappend rights [expr {$cx + 80}]
        }
        set left [tcl::mathfunc::min {*}$lefts]
        set right [tcl::mathfunc::max {*}$rights]
        set shield [list [expr {min($left, 2 * $axis - $right)}] [expr {max($right, 2 * $axis - $left)}]]
        lappend shields [list $tracks {*}$shield]
        incr tracks
        foreach pair [lsort $close] {
            lassign $pair lower upper
            lappend assigned [list $lower $tracks {*}[track_piece [dict get $spans $lower] $axis]]
            lappend assigned [list $upper [expr {$tracks + 1}] {*}[track_piece [dict get $spans $upper] $axis]]
            dict set raised $lower [expr {$tracks + 1}]
            incr tracks 2
            lappend shields [list $tracks {*}$shield]
            incr tracks
        }
    }
    if {[dict size $own]} {
        set longest 0
        dict for {net span} $own { set longest [expr {max($longest, [lindex $span 1] - [lindex $span 0])}] }
        dict for {net span} $own {
            lassign $span left right
            if {$left + $right < 2 * $middle} {
                dict set own $net [list $left [expr {$left + $longest}]]
            } else {
                dict set own $net [list [expr {$right - $longest}] $right]
            }
        }
        set lefts {}
        set rights {}
        dict for {net span} $own {
            lassign [track_piece $span] a b
            lappend lefts $a
            lappend rights $b
        }
        foreach cx $shield_columns {
            lappend lefts [expr {$cx - 80}]
            lappend rights [expr {$cx + 80}]
        }
        set shield [list [tcl::mathfunc::min {*}$lefts] [tcl::mathfunc::max {*}$rights]]
        lappend shields [list $tracks {*}$shield]
        incr tracks
        dict for {net span} $own {
            lappend assigned [list $net $tracks {*}[track_piece $span]]
            incr tracks
            lappend shields [list $tracks {*}$shield]
            incr tracks
        }
    }
    return [list $tracks $assigned $raised $shields]
}

# a free place for a column near x, clear of other columns and of every capacitor, and three pitches
# clear of those in wide; with an axis, a place whose mirror is free as well
proc column_free {x taken blocked {wide {}}} {
    global column_pitch
    if {$x < 100} { return 0 }
    foreach other $taken {
        if {abs($x - $other) < $column_pitch} { return 0 }
    }
    foreach other $wide {
        if {abs($x - $other) < 3 * $column_pitch} { return 0 }
    }
    foreach range $blocked {
        lassign $range left right
        if {$x > $left - 100 && $x < $right + 100} { return 0 }
    }
    return 1
}

proc column_place {x taken blocked {axis ""} {apart 1} {wide {}}} {
    global column_pitch
    for {set step 0} {$step < 4000} {incr step} {
        set try [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 20}]
        if {![column_free $try $taken $blocked $wide]} { continue }
        if {$axis eq ""} { return $try }
        set mirror [expr {2 * $axis - $try}]
        if {abs($mirror - $try) >= $apart * $column_pitch && [column_free $mirror $taken $blocked $wide]} { return $try }
    }
    error "no room for a column near $x"
}

# a column for a shielded net near x, three pitches clear of other columns, with room for a grounded
# column on either side
proc shielded_place {x taken blocked} {
    global column_pitch
    for {set step 0} {$step < 4000} {incr step} {
        set try [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 20}]
        if {![column_free $try $taken $blocked $taken]} { continue }
        if {![column_free [expr {$try - $column_pitch}] {} $blocked]} { continue }
        if {[column_free [expr {$try + $column_pitch}] {} $blocked]} { return $try }
    }
    error "no room for a shielded column near $x"
}

# draws a cell from its table and rows: every row has a channel of m3 tracks above it, and a net
# in more than one row, or a port, runs on an m4 column near its terminals (ports up to the top edge).
# A row is {mirror TOKENS}, whose second half is the first one mirrored with partners swapped
# (tokens starting with = keep their own name, for common-centroid groups), or {plain TOKENS}.
# Rows are centred on one axis.
proc draw_cell {cell table rows ports {partners {}} {dummy 0} {shielded {}}} {
    global track_w track_pitch column_w column_pitch row_margin via1 via2 via3
    global cell_width cell_height port_x
    load $cell
    select top cell
    delete
    set partner {}
    foreach {a b} $partners {
        dict set partner $a $b
        dict set partner $b $a
    }

    # units along each row, from x 0, each row parked apart until the channel heights are known
    array unset used
    set parked 0
    set placed {}
    set widest 0
    set count 0
    foreach row $rows {
        lassign $row kind tokens
        set tokens [lmap token $tokens {string trimleft $token =}]
        set flips [lrepeat [llength [expand_row $tokens $table probe]] 1]
        if {$kind eq "mirror"} {
            set mirrored {}
            foreach token [lreverse [lindex $row 1]] {
                lassign [split $token :] name units
                if {[string index $name 0] eq "="} {
                    set name [string range $name 1 end]
                } elseif {[dict exists $partner $name]} {
                    set name [dict get $partner $name]
                }
                lappend mirrored [expr {$units eq "" ? $name : "$name:$units"}]
            }
            set extra [expand_row $mirrored $table probe]
            lappend tokens {*}$mirrored
            lappend flips {*}[lrepeat [llength $extra] -1]
        }
        array unset probe
        set x 0
        set previous ""
        set units {}
        foreach unit [expand_row $tokens $table used] flip $flips {
            lassign $unit name index
            set entry [dict get $table $name]
            set nets [unit_nets $entry $dummy]
            set key [list [lindex $entry 1] [lindex $nets end]]
            incr x [gap $previous $key]
            lassign [make_unit ${name}_$index $entry $x $parked] width height
            if {$flip < 0} {
                select cell ${name}_$index
                sideways
                select clear
            }
            lappend units [list ${name}_$index $entry [expr {$x + $width / 2}] $height $width $flip $index]
            set previous $key
            incr x $width
            incr count
        }
        set widest [expr {max($widest, $x)}]
        lappend placed [list $x $units]
        incr parked -20000
    }

    # rows centred
    set axis [expr {$widest / 2 + 200}]
    set blocked {}
    set shifted {}
    foreach row $placed {
        lassign $row width units
        set shift [expr {$axis - $width / 2}]
        set moved {}
        foreach unit $units {
            lassign $unit instance entry cx height unit_width flip index
            select cell $instance
            move e $shift
            select clear
            set cx [expr {$cx + $shift}]
            if {[lindex $entry 1] eq "cap_mim"} {
                lappend blocked [list [expr {$cx - $unit_width / 2}] [expr {$cx + $unit_width / 2}]]
            }
            lappend moved [list $instance $entry $cx $height $flip $index]
        }
        lappend shifted $moved
    }
    set right [expr {2 * $axis}]

    # columns, mirrored for partners; in a cell with partners a net without one has a column on each
    # side of the axis, so that every column has its mirror image
    set symmetric [expr {[dict size $partner] > 0}]
    set rows_of {}
    set xs {}
    set k 0
    foreach units $shifted {
        foreach unit $units {
            lassign $unit instance entry cx height flip index
            foreach terminal [unit_terminals $entry $dummy $cx 0 0 $flip $index] {
                lassign $terminal net x
                if {![dict exists $rows_of $net] || $k ni [dict get $rows_of $net]} { dict lappend rows_of $net $k }
                dict lappend xs $net $x
            }
        }
        incr k
    }
    foreach net $ports {
        if {![dict exists $rows_of $net]} { error "$cell: port $net has no terminal" }
    }
    set column_of {}
    foreach net [lsort [dict keys $rows_of]] {
        if {[dict exists $column_of $net]} { continue }
        if {[llength [dict get $rows_of $net]] < 2 && $net ni $ports} { continue }
        set sum 0
        foreach x [dict get $xs $net] { incr sum $x }
        set mean [expr {round($sum / double([llength [dict get $xs $net]]))}]
        set taken [concat {*}[dict values $column_of]]
        if {[dict exists $partner $net] && [dict exists $xs [dict get $partner $net]]} {
            set here [column_place $mean $taken $blocked $axis 2]
            dict set column_of $net [list $here]
            dict set column_of [dict get $partner $net] [list [expr {2 * $axis - $here}]]
        } elseif {$symmetric} {
            set here [column_place $mean $taken $blocked $axis]
            dict set column_of $net [list $here [expr {2 * $axis - $here}]]
        } else {
            set wide {}
            foreach other $shielded {
                if {[dict exists $column_of $other]} { lappend wide {*}[dict get $column_of $other] }
            }
            if {$net in $shielded} {
                dict set column_of $net [list [shielded_place $mean $taken $blocked]]
            } else {
                dict set column_of $net [list [column_place $mean $taken $blocked "" 1 $wide]]
            }
        }
    }
    foreach cx [concat {*}[dict values $column_of]] { set right [expr {max($right, $cx + 100)}] }
    set shield_columns [expr {[dict exists $column_of vss] ? [dict get $column_of vss] : {}}]
    set guards {}
    foreach net $shielded {
        if {![dict exists $column_of $net]} { continue }
        foreach cx [dict get $column_of $net] {
            dict lappend guards $net [expr {$cx - $column_pitch}] [expr {$cx + $column_pitch}]
            lappend shield_columns [expr {$cx - $column_pitch}] [expr {$cx + $column_pitch}]
        }
    }

    # rows up into place, channels over them
    set y 0
    set parked 0
    set low {}
    set high {}
    foreach units $shifted row $rows {
        set top $y
        set terminals {}
        foreach unit $units {
            lassign $unit instance entry cx height flip index
            if {$y != $parked} {
                select cell $instance
                move n [expr {$y - $parked}]
                select clear
            }
            lappend terminals {*}[unit_terminals $entry $dummy $cx [expr {$y + $height / 2}] 1 $flip $index]
            set top [expr {max($top, $y + $height)}]
        }
        set base [expr {$top + $row_margin}]
        set mirrored [expr {$symmetric && [lindex $row 0] eq "mirror" ? $axis : ""}]
        lassign [channel_tracks $terminals $column_of $partner $mirrored $shield_columns $shielded $axis] tracks spans raised shields

        set track_y {}
        foreach span $spans {
            lassign $span net track left right_end
            set ty [expr {$base + $track_pitch / 2 + $track * $track_pitch}]
            dict set track_y $net $ty
            rect metal3 $left [expr {$ty - $track_w / 2}] $right_end [expr {$ty + $track_w / 2}]
            if {[dict exists $column_of $net]} {
                foreach cx [dict get $column_of $net] { square via3 $cx $ty $via3 }
                if {![dict exists $low $net]} { dict set low $net $ty }
                dict set high $net $ty
            }
        }
        foreach shield $shields {
            lassign $shield track left right_end
            set ty [expr {$base + $track_pitch / 2 + $track * $track_pitch}]
            rect metal3 $left [expr {$ty - $track_w / 2}] $right_end [expr {$ty + $track_w / 2}]
            foreach cx $shield_columns { square via3 $cx $ty $via3 }
            if {![dict exists $low vss] || [dict get $low vss] > $ty} { dict set low vss $ty }
            if {![info exists guard_low] || $guard_low > $ty} { set guard_low $ty }
            if {![dict exists $high vss] || [dict get $high vss] < $ty} { dict set high vss $ty }
        }
        foreach terminal $terminals {
            lassign $terminal net tx ty layer
            set target [dict get $track_y $net]
            set end $target
            if {[dict exists $raised $net]} {
                set end [expr {$base + $track_pitch / 2 + [dict get $raised $net] * $track_pitch}]
            }
            if {$layer eq "m1"} {
                square via1 $tx $ty $via1
                rect metal2 [expr {$tx - $via2 / 2}] [expr {$ty - $via1 / 2 - 6}] [expr {$tx + $via2 / 2}] [expr {$end + $via2 / 2 + 10}]
                square via2 $tx $target $via2
            } else {
                rect metal4 [expr {$tx - $column_w / 2}] $ty [expr {$tx + $column_w / 2}] [expr {$end + $via3 / 2 + 6}]
                square via3 $tx $target $via3
            }
        }
        set y [expr {$base + $tracks * $track_pitch + $row_margin}]
        incr parked -20000
    }
    set height $y

    foreach {net columns} $column_of {
        set bottom [expr {[dict get $low $net] - 40}]
        set top [expr {$net in $ports ? $height : [dict get $high $net] + 40}]
        foreach cx $columns {
            rect metal4 [expr {$cx - $column_w / 2}] $bottom [expr {$cx + $column_w / 2}] $top
        }
        if {[dict exists $guards $net]} {
            foreach cx [dict get $guards $net] {
                rect metal4 [expr {$cx - $column_w / 2}] [expr {$guard_low - 40}] [expr {$cx + $column_w / 2}] $top
            }
        }
        if {$net in $ports} {
            set cx [lindex $columns 0]
            box values [expr {$cx - $column_w / 2}] [expr {$height - 70}] [expr {$cx + $column_w / 2}] $height
            label $net n metal4
            dict set port_x($cell) $net $cx
        }
    }
    set cell_width($cell) $right
    set cell_height($cell) $height
    puts "$cell: $count units, [llength $rows] rows, [dict size $column_of] columns, [expr {$right / 200.0}] x [expr {$height / 200.0}] um"
}


# names of a table's entries whose model is one of models, in the table's order
proc pick {table models {exclude {}}} {
    set names {}
    dict for {name entry} $table {
        if {[lindex $entry 1] ni $models} { continue }
        set skip 0
        foreach pattern $exclude {
            if {[string match $pattern $name]} { set skip 1 }
        }
        if {!$skip} { lappend names $name }
    }
    return $names
}

# rows of at most count units each, splitting a device between rows where needed
proc split_rows {table names count} {
    set rows {}
    set row {}
    set room $count
    foreach name $names {
        set left [lindex [dict get $table $name] end]
        while {$left > 0} {
            set take [expr {min($left, $room)}]
            lappend row $name:$take
            incr left -$take
            incr room -$take
            if {$room == 0} {
                lappend rows [list plain $row]
                set row {}
                set room $count
            }
        }
    }
    if {[llength $row]} { lappend rows [list plain $row] }
    return $rows
}

# comparator
set comparator {
    TP     {TP nfet_01v8_lvt 20 0.15 tp smp vcm vss 4}
    TN     {TN nfet_01v8_lvt 20 0.15 tn smp vcm vss 4}
    BPI    {BPI nfet_01v8_lvt 6 0.15 bp in_on inp vss 2}
    BPIP   {BPIP pfet_01v8_lvt 34 0.35 bp in_onb inp inp 8}
    BNI    {BNI nfet_01v8_lvt 6 0.15 bn in_on inn vss 2}
    BNIP   {BNIP pfet_01v8_lvt 34 0.35 bn in_onb inn inn 8}
    BPT    {BPT nfet_01v8_lvt 12 0.15 bp tap_on tapp vss 3}
    BPTP   {BPTP pfet_01v8_lvt 24 0.35 bp tap_onb tapp vddd 6}
    BNT    {BNT nfet_01v8_lvt 12 0.15 bn tap_on tapn vss 3}
    BNTP   {BNTP pfet_01v8_lvt 24 0.35 bn tap_onb tapn vddd 6}
    PIONa  {PIONa pfet_01v8 12 0.15 ion_s tap vddd vddd 3}
    PIONb  {PIONb pfet_01v8 12 0.15 in_on tap_on ion_s vddd 3}
    NIONa  {NIONa nfet_01v8 4 0.15 in_on tap vss vss 1}
    NIONb  {NIONb nfet_01v8 4 0.15 in_on tap_on vss vss 1}
    PIONI  {PIONI pfet_01v8 16 0.15 in_onb in_on vddd vddd 4}
    NIONI  {NIONI nfet_01v8 8 0.15 in_onb in_on vss vss 2}
    PTONa  {PTONa pfet_01v8 6 0.15 tap_onb tap vddd vddd 2}
    PTONb  {PTONb pfet_01v8 6 0.15 tap_onb in_onb vddd vddd 2}
    NTONa  {NTONa nfet_01v8 6 0.15 tap_onb tap ton_s vss 2}
    NTONb  {NTONb nfet_01v8 6 0.15 ton_s in_onb vss vss 2}
    PTONI  {PTONI pfet_01v8 6 0.15 tap_on tap_onb vddd vddd 2}
    NTONI  {NTONI nfet_01v8 3 0.15 tap_on tap_onb vss vss 1}
    PLD1   {PLD1 pfet_01v8 1.68 0.15 tap_on_d1 tap_on vddd vddd 1}
    NLD1   {NLD1 nfet_01v8 0.84 0.15 tap_on_d1 tap_on vss vss 1}
    PLD2   {PLD2 pfet_01v8 1.68 0.15 tap_on_d2 tap_on_d1 vddd vddd 1}
    NLD2   {NLD2 nfet_01v8 0.84 0.15 tap_on_d2 tap_on_d1 vss vss 1}
    PLCNa  {PLCNa pfet_01v8 2 0.15 lat_b lat vddd vddd 1}
    PLCNb  {PLCNb pfet_01v8 2 0.15 lat_b tap_on_d2 vddd vddd 1}
    NLCNa  {NLCNa nfet_01v8 2 0.15 lat_b lat lcn_s vss 1}
    NLCNb  {NLCNb nfet_01v8 2 0.15 lcn_s tap_on_d2 vss vss 1}
    PLC2   {PLC2 pfet_01v8 6 0.15 latclk lat_b vddd vddd 2}
    NLC2   {NLC2 nfet_01v8 3 0.15 latclk lat_b vss vss 1}
    CKP    {CKP cap_mim 1.85 1.85 tp latclk 1}
    CKN    {CKN cap_mim 1.85 1.85 tn latclk 1}
    TAIL   {TAIL nfet_01v8 10 0.15 tail latclk vss vss 2}
    INP    {INP nfet_01v8 20 0.3 xp tp tail vss 4}
    INN    {INN nfet_01v8 20 0.3 xn tn tail vss 4}
    LNP    {LNP nfet_01v8 4 0.15 outp outn xp vss 1}
    LNN    {LNN nfet_01v8 4 0.15 outn outp xn vss 1}
    LPP    {LPP pfet_01v8 4 0.15 outp outn vddd vddd 1}
    LPN    {LPN pfet_01v8 4 0.15 outn outp vddd vddd 1}
    RXP    {RXP pfet_01v8 1.5 0.15 xp latclk vddd vddd 1}
    RXN    {RXN pfet_01v8 1.5 0.15 xn latclk vddd vddd 1}
    ROP    {ROP pfet_01v8 1.5 0.15 outp latclk vddd vddd 1}
    RON    {RON pfet_01v8 1.5 0.15 outn latclk vddd vddd 1}
    PBP1   {PBP1 pfet_01v8 1.68 0.15 outp_b outp vddd vddd 1}
    NBP1   {NBP1 nfet_01v8 0.84 0.15 outp_b outp vss vss 1}
    PBN1   {PBN1 pfet_01v8 1.68 0.15 outn_b outn vddd vddd 1}
    NBN1   {NBN1 nfet_01v8 0.84 0.15 outn_b outn vss vss 1}
    PBP2   {PBP2 pfet_01v8 4 0.15 setb_p outp_b vddd vddd 1}
    NBP2   {NBP2 nfet_01v8 2 0.15 setb_p outp_b vss vss 1}
    PBN2   {PBN2 pfet_01v8 4 0.15 setb_n outn_b vddd vddd 1}
    NBN2   {NBN2 nfet_01v8 2 0.15 setb_n outn_b vss vss 1}
    PSRQa  {PSRQa pfet_01v8 4 0.15 q setb_n vddd vddd 1}
    PSRQb  {PSRQb pfet_01v8 4 0.15 q qb vddd vddd 1}
    NSRQa  {NSRQa nfet_01v8 4 0.15 q setb_n srq_s vss 1}
    NSRQb  {NSRQb nfet_01v8 4 0.15 srq_s qb vss vss 1}
    PSRQBa {PSRQBa pfet_01v8 4 0.15 qb setb_p vddd vddd 1}
    PSRQBb {PSRQBb pfet_01v8 4 0.15 qb q vddd vddd 1}
    NSRQBa {NSRQBa nfet_01v8 4 0.15 qb setb_p srqb_s vss 1}
    NSRQBb {NSRQBb nfet_01v8 4 0.15 srqb_s q vss vss 1}
    CSP    {CSP cap_mim 5.3 5.3 tp bp 2}
    CSN    {CSN cap_mim 5.3 5.3 tn bn 2}
}

# each half mirrors the other with its partners swapped, so the top plates see the same wiring; the input
# pair and the sampling pair are common-centroid as quads across two rows, and the logic row comes last,
# above every top-plate track
set comparator_rows {
    {mirror {NSRQa NSRQb NBP2 NBP1 BPT BPI TP TAIL:1 LNP INP:2}}
    {mirror {PSRQa PSRQb PBP2 PBP1 CKP ROP RXP LPP INN:2}}
    {mirror {BPTP BPIP CSP:1}}
    {mirror {CSN:1}}
    {plain {NIONa NIONb NIONI NTONa NTONb NTONI NLD1 NLD2 NLCNa NLCNb NLC2
            PIONa PIONb PIONI PTONa PTONb PTONI PLD1 PLD2 PLCNa PLCNb PLC2}}
}
set comparator_pairs {
    BPI BNI BPIP BNIP BPT BNT BPTP BNTP CSP CSN CKP CKN INP INN LNP LNN LPP LPN RXP RXN ROP RON
    PBP1 PBN1 NBP1 NBN1 PBP2 PBN2 NBP2 NBN2 PSRQa PSRQBa PSRQb PSRQBb NSRQa NSRQBa NSRQb NSRQBb TP TN
    inp inn tapp tapn bp bn tp tn xp xn outp outn outp_b outn_b setb_p setb_n q qb srq_s srqb_s
}
set comparator_ports {inp inn tapp tapn vcm smp tap lat q qb vddd vss}

# delay line
set delay_line {
    DIODE  {DIODE nfet_01v8 0.5 0.25 bias_n bias_n vss vss 1}
    DECAP  {DECAP nfet_01v8_lvt 32 8 vss bias_n vss vss 8}
    PDECAP {PDECAP pfet_01v8 4 4 vddd bias_p vddd vddd 1}
    NIN    {NIN nfet_01v8 2 0.15 inb in vss vss 1}
    PIN    {PIN pfet_01v8 4 0.15 inb in vddd vddd 1}
    PRE    {PRE pfet_01v8 2 0.15 x inb vddd vddd 1}
    SW     {SW nfet_01v8 4 0.15 x inb mid vss 1}
    STARVE {STARVE nfet_01v8 4 0.25 mid bias_n vss vss 8}
    DET    {DET nfet_01v8 2 0.25 y x vss vss 4}
    LOAD   {LOAD pfet_01v8_lvt 2 0.35 y bias_p vddd vddd 2}
    NY1    {NY1 nfet_01v8 1 0.15 y1 y vss vss 1}
    PY1    {PY1 pfet_01v8 0.5 0.15 y1 y vddd vddd 1}
    NY2    {NY2 nfet_01v8 2 0.15 y2 y1 vss vss 1}
    PY2    {PY2 pfet_01v8 4 0.15 y2 y1 vddd vddd 1}
    NOUT   {NOUT nfet_01v8 4 0.15 out y2 vss vss 1}
    POUT   {POUT pfet_01v8 8 0.15 out y2 vddd vddd 2}
    NNA    {NNA nfet_01v8 0.42 0.15 na c5 vss vss 1}
    PNA    {PNA pfet_01v8 0.42 0.15 na c5 vddd vddd 1}
    NNB    {NNB nfet_01v8 0.42 0.15 nb c4 vss vss 1}
    PNB    {PNB pfet_01v8 0.42 0.15 nb c4 vddd vddd 1}
    NNC    {NNC nfet_01v8 0.42 0.15 nc c3 vss vss 1}
    PNC    {PNC pfet_01v8 0.42 0.15 nc c3 vddd vddd 1}
    PT1_0  {PT1_0 pfet_01v8 0.42 0.15 t1 na vddd vddd 1}
    PT1_1  {PT1_1 pfet_01v8 0.42 0.15 t1 nb vddd vddd 1}
    PT1_2  {PT1_2 pfet_01v8 0.42 0.15 t1 nc vddd vddd 1}
    NT1_0  {NT1_0 nfet_01v8 0.42 0.15 t1 na t1_n0 vss 1}
    NT1_1  {NT1_1 nfet_01v8 0.42 0.15 t1_n0 nb t1_n1 vss 1}
    NT1_2  {NT1_2 nfet_01v8 0.42 0.15 t1_n1 nc vss vss 1}
    PT2_0  {PT2_0 pfet_01v8 0.42 0.15 t2 na vddd vddd 1}
    PT2_1  {PT2_1 pfet_01v8 0.42 0.15 t2 nb vddd vddd 1}
    NT2_0  {NT2_0 nfet_01v8 0.42 0.15 t2 na t2_n0 vss 1}
    NT2_1  {NT2_1 nfet_01v8 0.42 0.15 t2_n0 nb vss vss 1}
    NT3_c  {NT3_c nfet_01v8 0.42 0.15 t3 na t3_n vss 1}
    NT3_a  {NT3_a nfet_01v8 0.42 0.15 t3_n nb vss vss 1}
    NT3_b  {NT3_b nfet_01v8 0.42 0.15 t3_n nc vss vss 1}
    PT3_a  {PT3_a pfet_01v8 0.42 0.15 t3_p nb vddd vddd 1}
    PT3_b  {PT3_b pfet_01v8 0.42 0.15 t3 nc t3_p vddd 1}
    PT3_c  {PT3_c pfet_01v8 0.42 0.15 t3 na vddd vddd 1}
    NT4    {NT4 nfet_01v8 0.42 0.15 t4 na vss vss 1}
    PT4    {PT4 pfet_01v8 0.42 0.15 t4 na vddd vddd 1}
    NT5_a  {NT5_a nfet_01v8 0.42 0.15 t5 nb t5_n vss 1}
    NT5_b  {NT5_b nfet_01v8 0.42 0.15 t5_n nc vss vss 1}
    NT5_c  {NT5_c nfet_01v8 0.42 0.15 t5 na vss vss 1}
    PT5_a  {PT5_a pfet_01v8 0.42 0.15 t5_p nb vddd vddd 1}
    PT5_b  {PT5_b pfet_01v8 0.42 0.15 t5_p nc vddd vddd 1}
    PT5_c  {PT5_c pfet_01v8 0.42 0.15 t5 na t5_p vddd 1}
    NT6_0  {NT6_0 nfet_01v8 0.42 0.15 t6 na vss vss 1}
    NT6_1  {NT6_1 nfet_01v8 0.42 0.15 t6 nb vss vss 1}
    PT6_0  {PT6_0 pfet_01v8 0.42 0.15 t6_p0 na vddd vddd 1}
    PT6_1  {PT6_1 pfet_01v8 0.42 0.15 t6 nb t6_p0 vddd 1}
    NT7_0  {NT7_0 nfet_01v8 0.42 0.15 t7 na vss vss 1}
    NT7_1  {NT7_1 nfet_01v8 0.42 0.15 t7 nb vss vss 1}
    NT7_2  {NT7_2 nfet_01v8 0.42 0.15 t7 nc vss vss 1}
    PT7_0  {PT7_0 pfet_01v8 0.42 0.15 t7_p0 na vddd vddd 1}
    PT7_1  {PT7_1 pfet_01v8 0.42 0.15 t7_p1 nb t7_p0 vddd 1}
    PT7_2  {PT7_2 pfet_01v8 0.42 0.15 t7 nc t7_p1 vddd 1}
    NDL0   {NDL0 nfet_01v8 0.5 0.15 bot_l0 c0 vss vss 1}
    PDL0   {PDL0 pfet_01v8 0.5 0.15 bot_l0 c0 vddd vddd 1}
    NDL1   {NDL1 nfet_01v8 1 0.15 bot_l1 c1 vss vss 2}
    PDL1   {PDL1 pfet_01v8 1 0.15 bot_l1 c1 vddd vddd 2}
    NDL2   {NDL2 nfet_01v8 2 0.15 bot_l2 c2 vss vss 4}
    PDL2   {PDL2 pfet_01v8 2 0.15 bot_l2 c2 vddd vddd 4}
    NDM1   {NDM1 nfet_01v8 4 0.15 bot_m1 t1 vss vss 8}
    PDM1   {PDM1 pfet_01v8 4 0.15 bot_m1 t1 vddd vddd 8}
    NDM2   {NDM2 nfet_01v8 4 0.15 bot_m2 t2 vss vss 8}
    PDM2   {PDM2 pfet_01v8 4 0.15 bot_m2 t2 vddd vddd 8}
    NDM3   {NDM3 nfet_01v8 4 0.15 bot_m3 t3 vss vss 8}
    PDM3   {PDM3 pfet_01v8 4 0.15 bot_m3 t3 vddd vddd 8}
    NDM4   {NDM4 nfet_01v8 4 0.15 bot_m4 t4 vss vss 8}
    PDM4   {PDM4 pfet_01v8 4 0.15 bot_m4 t4 vddd vddd 8}
    NDM5   {NDM5 nfet_01v8 4 0.15 bot_m5 t5 vss vss 8}
    PDM5   {PDM5 pfet_01v8 4 0.15 bot_m5 t5 vddd vddd 8}
    NDM6   {NDM6 nfet_01v8 4 0.15 bot_m6 t6 vss vss 8}
    PDM6   {PDM6 pfet_01v8 4 0.15 bot_m6 t6 vddd vddd 8}
    NDM7   {NDM7 nfet_01v8 4 0.15 bot_m7 t7 vss vss 8}
    PDM7   {PDM7 pfet_01v8 4 0.15 bot_m7 t7 vddd vddd 8}
    CL0_0  {CL0_0 nfet_01v8_lvt 0.42 1 bot_l0 x bot_l0 vss 1}
    CL1_0  {CL1_0 nfet_01v8_lvt 0.42 1 bot_l1 x bot_l1 vss 1}
    CL1_1  {CL1_1 nfet_01v8_lvt 0.42 1 bot_l1 x bot_l1 vss 1}
    CL2_0  {CL2_0 nfet_01v8_lvt 0.42 1 bot_l2 x bot_l2 vss 1}
    CL2_1  {CL2_1 nfet_01v8_lvt 0.42 1 bot_l2 x bot_l2 vss 1}
    CL2_2  {CL2_2 nfet_01v8_lvt 0.42 1 bot_l2 x bot_l2 vss 1}
    CL2_3  {CL2_3 nfet_01v8_lvt 0.42 1 bot_l2 x bot_l2 vss 1}
    CM1_0  {CM1_0 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_1  {CM1_1 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_2  {CM1_2 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_3  {CM1_3 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_4  {CM1_4 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_5  {CM1_5 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_6  {CM1_6 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM1_7  {CM1_7 nfet_01v8_lvt 0.42 1 bot_m1 x bot_m1 vss 1}
    CM2_0  {CM2_0 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_1  {CM2_1 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_2  {CM2_2 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_3  {CM2_3 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_4  {CM2_4 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_5  {CM2_5 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_6  {CM2_6 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM2_7  {CM2_7 nfet_01v8_lvt 0.42 1 bot_m2 x bot_m2 vss 1}
    CM3_0  {CM3_0 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_1  {CM3_1 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_2  {CM3_2 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_3  {CM3_3 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_4  {CM3_4 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_5  {CM3_5 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_6  {CM3_6 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM3_7  {CM3_7 nfet_01v8_lvt 0.42 1 bot_m3 x bot_m3 vss 1}
    CM4_0  {CM4_0 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_1  {CM4_1 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_2  {CM4_2 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_3  {CM4_3 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_4  {CM4_4 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_5  {CM4_5 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_6  {CM4_6 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM4_7  {CM4_7 nfet_01v8_lvt 0.42 1 bot_m4 x bot_m4 vss 1}
    CM5_0  {CM5_0 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_1  {CM5_1 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_2  {CM5_2 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_3  {CM5_3 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_4  {CM5_4 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_5  {CM5_5 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_6  {CM5_6 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM5_7  {CM5_7 nfet_01v8_lvt 0.42 1 bot_m5 x bot_m5 vss 1}
    CM6_0  {CM6_0 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_1  {CM6_1 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_2  {CM6_2 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_3  {CM6_3 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_4  {CM6_4 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_5  {CM6_5 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_6  {CM6_6 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM6_7  {CM6_7 nfet_01v8_lvt 0.42 1 bot_m6 x bot_m6 vss 1}
    CM7_0  {CM7_0 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_1  {CM7_1 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_2  {CM7_2 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_3  {CM7_3 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_4  {CM7_4 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_5  {CM7_5 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_6  {CM7_6 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    CM7_7  {CM7_7 nfet_01v8_lvt 0.42 1 bot_m7 x bot_m7 vss 1}
    RD1    {RD1 res_high_po_0p69 0.69 98 vset vddd vss 3}
    RD2    {RD2 res_high_po_0p69 0.69 98 vss vset vss 3}
    RSET   {RSET res_high_po_0p69 0.69 98 vss nset vss 3}
    PSET   {PSET pfet_01v8_lvt 1 0.35 nset bias_p vddd vddd 1}
    PBN    {PBN pfet_01v8_lvt 1 0.35 bias_n bias_p vddd vddd 1}
    IA     {IA nfet_01v8_lvt 2 1 o1 nset ota_s vss 1}
    IB     {IB nfet_01v8_lvt 2 1 bias_p vset ota_s vss 1}
    LA     {LA pfet_01v8_lvt 1 1 o1 o1 vddd vddd 1}
    LB     {LB pfet_01v8_lvt 1 1 bias_p o1 vddd vddd 1}
    RTAIL  {RTAIL res_high_po_0p69 0.69 98 vss ota_s vss 3}
    CBASE  {CBASE nfet_01v8_lvt 7.14 1 vss x vss vss 17}
}

# load units in one array, each thermometer element spread along it
set delay_line_loads {CL0_0 CL1_0 CL1_1 CL2_0 CL2_1 CL2_2 CL2_3}
foreach unit {0 1 2 3 4 5 6 7} {
    foreach element {1 2 3 4 5 6 7} { lappend delay_line_loads CM${element}_$unit }
}
lappend delay_line_loads CBASE
set delay_line_rows [concat \
    [split_rows $delay_line [concat [pick $delay_line nfet_01v8] [pick $delay_line nfet_01v8_lvt {CL* CM* CBASE}]] 48] \
    [split_rows $delay_line [pick $delay_line {pfet_01v8 pfet_01v8_lvt}] 48] \
    [split_rows $delay_line $delay_line_loads 37] \
    [list [list plain [pick $delay_line res_high_po_0p69]]]]
set delay_line_ports {in out c0 c1 c2 c3 c4 c5 vddd vss}

# clock generator
set clock_gen {
    NIB1     {NIB1 nfet_01v8 8 0.15 ck_b clk vss vss 2}
    PIB1     {PIB1 pfet_01v8 6 0.15 ck_b clk vddd vddd 2}
    NIB2     {NIB2 nfet_01v8 2 0.15 dl_in ck_b vss vss 1}
    PIB2     {PIB2 pfet_01v8 4 0.15 dl_in ck_b vddd vddd 1}
    NIB3     {NIB3 nfet_01v8 1 0.15 ckl ck_b vss vss 1}
    PIB3     {PIB3 pfet_01v8 2 0.15 ckl ck_b vddd vddd 1}
    NIB4     {NIB4 nfet_01v8 1 0.15 ckl_b ckl vss vss 1}
    PIB4     {PIB4 pfet_01v8 2 0.15 ckl_b ckl vddd vddd 1}
    CWIN     {CWIN cap_mim 2.05 2.05 dl_in vss 1}
    DIODE    {DIODE nfet_01v8 0.5 0.25 bias_n bias_n vss vss 1}
    DECAP    {DECAP nfet_01v8_lvt 32 8 vss bias_n vss vss 8}
    PDECAP   {PDECAP pfet_01v8 4 4 vddd bias_p vddd vddd 1}
    NIBR     {NIBR nfet_01v8 8 0.15 rin clk vss vss 2}
    PIBR     {PIBR pfet_01v8 4 0.15 rin clk vddd vddd 1}
    RPRE     {RPRE pfet_01v8 8 0.15 rx rin rpre vddd 2}
    RPRE2    {RPRE2 pfet_01v8 8 0.15 rpre en1e_b vddd vddd 2}
    RCAS     {RCAS nfet_01v8 10 0.15 rx vref rc vss 2}
    RSW      {RSW nfet_01v8 4 0.15 rc rin rmid vss 1}
    RSTARVE  {RSTARVE nfet_01v8 4 0.25 rmid bias_n vss vss 8}
    RON      {RON nfet_01v8_lvt 13.44 1 vss rx vss vss 32}
    ROFF     {ROFF nfet_01v8_lvt 13.02 1 vddd rx vddd vss 31}
    RALIGN   {RALIGN nfet_01v8_lvt 28.56 1 vss rx vss vss 68}
    RV       {RV res_high_po_0p69 0.69 98 vref vddd vss 3}
    VREF1    {VREF1 nfet_01v8_lvt 4 0.5 vref vref vref_m vss 1}
    VREF2    {VREF2 nfet_01v8_lvt 4 0.5 vref_m vref_m vss vss 1}
    VREFC    {VREFC nfet_01v8_lvt 4 4 vss vref vss vss 1}
    TAIL     {TAIL nfet_01v8 3 0.25 ctail bias_n vss vss 6}
    CA       {CA nfet_01v8 4 0.15 ry rx ctail vss 1}
    CB       {CB nfet_01v8 4 0.15 cm vcmp ctail vss 1}
    CM       {CM pfet_01v8_lvt 1 0.35 cm cm vddd vddd 1}
    CO       {CO pfet_01v8_lvt 1 0.35 ry cm vddd vddd 1}
    NRY1     {NRY1 nfet_01v8 2 0.15 rep ry vss vss 1}
    PRY1     {PRY1 pfet_01v8 0.5 0.15 rep ry vddd vddd 1}
    NRY2     {NRY2 nfet_01v8 2 0.15 phi1e_b rep vss vss 1}
    PRY2     {PRY2 pfet_01v8 4 0.15 phi1e_b rep vddd vddd 1}
    NE1      {NE1 nfet_01v8 6 0.15 phi1e phi1e_b vss vss 2}
    PE1      {PE1 pfet_01v8 12 0.15 phi1e phi1e_b vddd vddd 3}
    NP2B     {NP2B nfet_01v8 0.5 0.15 phi2_b phi2 vss vss 1}
    PP2B     {PP2B pfet_01v8 1 0.15 phi2_b phi2 vddd vddd 1}
    PE       {PE pfet_01v8 1 0.15 xe phi2_b vddd vddd 1}
    NE       {NE nfet_01v8 1 0.15 xe phi2_b r_e vss 1}
    SE       {SE nfet_01v8 2 0.25 r_e tbias vss vss 4}
    CE       {CE nfet_01v8_lvt 1.3 1.3 vss xe vss vss 1}
    NXE      {NXE nfet_01v8 0.5 0.15 en1e xe vss vss 1}
    PXE      {PXE pfet_01v8 1 0.15 en1e xe vddd vddd 1}
    NXEB     {NXEB nfet_01v8 1 0.15 en1e_b en1e vss vss 1}
    PXEB     {PXEB pfet_01v8 2 0.15 en1e_b en1e vddd vddd 1}
    NP1EB    {NP1EB nfet_01v8 0.5 0.15 phi1e_b2 phi1e vss vss 1}
    PP1EB    {PP1EB pfet_01v8 1 0.15 phi1e_b2 phi1e vddd vddd 1}
    PP1      {PP1 pfet_01v8 1 0.15 x1 phi1e_b2 vddd vddd 1}
    NP1      {NP1 nfet_01v8 1 0.15 x1 phi1e_b2 r_p1 vss 1}
    SP1      {SP1 nfet_01v8 1 0.25 r_p1 tbias vss vss 2}
    CP1      {CP1 nfet_01v8_lvt 1.3 1.3 vss x1 vss vss 1}
    NX1A     {NX1A nfet_01v8 0.5 0.15 x1b x1 vss vss 1}
    PX1A     {PX1A pfet_01v8 1 0.15 x1b x1 vddd vddd 1}
    PP1_0    {PP1_0 pfet_01v8 1 0.15 phi1_m phi1e_b2 vddd vddd 1}
    PP1_1    {PP1_1 pfet_01v8 1 0.15 phi1_m x1b vddd vddd 1}
    NP1_0    {NP1_0 nfet_01v8 1 0.15 phi1_m phi1e_b2 p1_n0 vss 1}
    NP1_1    {NP1_1 nfet_01v8 1 0.15 p1_n0 x1b vss vss 1}
    NP1A     {NP1A nfet_01v8 1 0.15 phi1_mb phi1_m vss vss 1}
    PP1A     {PP1A pfet_01v8 2 0.15 phi1_mb phi1_m vddd vddd 1}
    NP1C     {NP1C nfet_01v8 2 0.15 phi1 phi1_mb vss vss 1}
    PP1C     {PP1C pfet_01v8 4 0.15 phi1 phi1_mb vddd vddd 1}
    NP1B     {NP1B nfet_01v8 0.5 0.15 phi1_b phi1 vss vss 1}
    PP1B     {PP1B pfet_01v8 1 0.15 phi1_b phi1 vddd vddd 1}
    PP2F     {PP2F pfet_01v8 1 0.15 xpf ckl vddd vddd 1}
    NP2F     {NP2F nfet_01v8 1 0.15 xpf ckl r_p2f vss 1}
    SP2F     {SP2F nfet_01v8 4 0.25 r_p2f tbias vss vss 8}
    NXPF1    {NXPF1 nfet_01v8 0.5 0.15 xpf_b xpf vss vss 1}
    PXPF1    {PXPF1 pfet_01v8 1 0.15 xpf_b xpf vddd vddd 1}
    NXPF2    {NXPF2 nfet_01v8 0.5 0.15 p2en xpf_b vss vss 1}
    PXPF2    {PXPF2 pfet_01v8 1 0.15 p2en xpf_b vddd vddd 1}
    PP2R     {PP2R pfet_01v8 1 0.15 xpr p2en vddd vddd 1}
    NP2R     {NP2R nfet_01v8 1 0.15 xpr p2en r_p2r vss 1}
    SP2R     {SP2R nfet_01v8 0.5 0.25 r_p2r tbias vss vss 1}
    CP2R     {CP2R nfet_01v8_lvt 2.8 2.8 vss xpr vss vss 1}
    NXPR     {NXPR nfet_01v8 0.5 0.15 p2q xpr vss vss 1}
    PXPR     {PXPR pfet_01v8 1 0.15 p2q xpr vddd vddd 1}
    PP2_0    {PP2_0 pfet_01v8 1 0.15 phi2_n p2en vddd vddd 1}
    PP2_1    {PP2_1 pfet_01v8 1 0.15 phi2_n p2q vddd vddd 1}
    PP2_2    {PP2_2 pfet_01v8 1 0.15 phi2_n phi1_b vddd vddd 1}
    NP2_0    {NP2_0 nfet_01v8 1.5 0.15 phi2_n p2en p2_n0 vss 1}
    NP2_1    {NP2_1 nfet_01v8 1.5 0.15 p2_n0 p2q p2_n1 vss 1}
    NP2_2    {NP2_2 nfet_01v8 1.5 0.15 p2_n1 phi1_b vss vss 1}
    NP2A     {NP2A nfet_01v8 1.5 0.15 phi2_m phi2_n vss vss 1}
    PP2A     {PP2A pfet_01v8 3 0.15 phi2_m phi2_n vddd vddd 1}
    NP2C     {NP2C nfet_01v8 2 0.15 phi2_mb phi2_m vss vss 1}
    PP2C     {PP2C pfet_01v8 4 0.15 phi2_mb phi2_m vddd vddd 1}
    NP2D     {NP2D nfet_01v8 6 0.15 phi2 phi2_mb vss vss 2}
    PP2D     {PP2D pfet_01v8 12 0.15 phi2 phi2_mb vddd vddd 3}
    POS_0    {POS_0 pfet_01v8 1 0.15 oor_smp_b phi2 vddd vddd 1}
    POS_1    {POS_1 pfet_01v8 1 0.15 oor_smp_b ck_b vddd vddd 1}
    NOS_0    {NOS_0 nfet_01v8 1 0.15 oor_smp_b phi2 os_n0 vss 1}
    NOS_1    {NOS_1 nfet_01v8 1 0.15 os_n0 ck_b vss vss 1}
    NOS      {NOS nfet_01v8 1 0.15 oor_smp oor_smp_b vss vss 1}
    POS      {POS pfet_01v8 2 0.15 oor_smp oor_smp_b vddd vddd 1}
    PTAP     {PTAP pfet_01v8 1 0.15 xtap ckl vddd vddd 1}
    NTAP     {NTAP nfet_01v8 1 0.15 xtap ckl r_tap vss 1}
    STAP     {STAP nfet_01v8 2 0.25 r_tap tbias vss vss 4}
    CTAP     {CTAP nfet_01v8_lvt 1.2 1.2 vss xtap vss vss 1}
    NBTAP    {NBTAP nfet_01v8 0.5 0.15 xtap_b xtap vss vss 1}
    PBTAP    {PBTAP pfet_01v8 1 0.15 xtap_b xtap vddd vddd 1}
    PGTAP_0  {PGTAP_0 pfet_01v8 1 0.15 xtap_n ckl vddd vddd 1}
    PGTAP_1  {PGTAP_1 pfet_01v8 1 0.15 xtap_n xtap_b vddd vddd 1}
    NGTAP_0  {NGTAP_0 nfet_01v8 1 0.15 xtap_n ckl gtap_n0 vss 1}
    NGTAP_1  {NGTAP_1 nfet_01v8 1 0.15 gtap_n0 xtap_b vss vss 1}
    NDTAP    {NDTAP nfet_01v8 1 0.15 oor_tap_c xtap_n vss vss 1}
    PDTAP    {PDTAP pfet_01v8 2 0.15 oor_tap_c xtap_n vddd vddd 1}
    PLAT     {PLAT pfet_01v8 1 0.15 xlat ckl vddd vddd 1}
    NLAT     {NLAT nfet_01v8 1 0.15 xlat ckl r_lat vss 1}
    SLAT     {SLAT nfet_01v8 0.5 0.25 r_lat tbias vss vss 1}
    CLAT     {CLAT nfet_01v8_lvt 1.9 1.9 vss xlat vss vss 1}
    NBLAT    {NBLAT nfet_01v8 0.5 0.15 xlat_b xlat vss vss 1}
    PBLAT    {PBLAT pfet_01v8 1 0.15 xlat_b xlat vddd vddd 1}
    PGLAT_0  {PGLAT_0 pfet_01v8 1 0.15 xlat_n ckl vddd vddd 1}
    PGLAT_1  {PGLAT_1 pfet_01v8 1 0.15 xlat_n xlat_b vddd vddd 1}
    NGLAT_0  {NGLAT_0 nfet_01v8 1 0.15 xlat_n ckl glat_n0 vss 1}
    NGLAT_1  {NGLAT_1 nfet_01v8 1 0.15 glat_n0 xlat_b vss vss 1}
    NDLAT    {NDLAT nfet_01v8 1 0.15 oor_lat_c xlat_n vss vss 1}
    PDLAT    {PDLAT pfet_01v8 2 0.15 oor_lat_c xlat_n vddd vddd 1}
    POCLK    {POCLK pfet_01v8 1 0.15 xoclk ckl vddd vddd 1}
    NOCLK    {NOCLK nfet_01v8 1 0.15 xoclk ckl r_oclk vss 1}
    SOCLK    {SOCLK nfet_01v8 0.5 0.25 r_oclk tbias vss vss 1}
    COCLK    {COCLK nfet_01v8_lvt 2.45 2.45 vss xoclk vss vss 1}
    NBOCLK   {NBOCLK nfet_01v8 0.5 0.15 xoclk_b xoclk vss vss 1}
    PBOCLK   {PBOCLK pfet_01v8 1 0.15 xoclk_b xoclk vddd vddd 1}
    PGOCLK_0 {PGOCLK_0 pfet_01v8 1 0.15 xoclk_n ckl vddd vddd 1}
    PGOCLK_1 {PGOCLK_1 pfet_01v8 1 0.15 xoclk_n xoclk_b vddd vddd 1}
    NGOCLK_0 {NGOCLK_0 nfet_01v8 1 0.15 xoclk_n ckl goclk_n0 vss 1}
    NGOCLK_1 {NGOCLK_1 nfet_01v8 1 0.15 goclk_n0 xoclk_b vss vss 1}
    NDOCLK   {NDOCLK nfet_01v8 1 0.15 oor_clk xoclk_n vss vss 1}
    PDOCLK   {PDOCLK pfet_01v8 2 0.15 oor_clk xoclk_n vddd vddd 1}
    NST_0    {NST_0 nfet_01v8 1 0.15 st_go phi1 vss vss 1}
    NST_1    {NST_1 nfet_01v8 1 0.15 st_go smpm vss vss 1}
    NST_2    {NST_2 nfet_01v8 1 0.15 st_go ckl vss vss 1}
    PST_0    {PST_0 pfet_01v8 3 0.15 st_p0 phi1 vddd vddd 1}
    PST_1    {PST_1 pfet_01v8 3 0.15 st_p1 smpm st_p0 vddd 1}
    PST_2    {PST_2 pfet_01v8 3 0.15 st_go ckl st_p1 vddd 1}
    NXS1     {NXS1 nfet_01v8 1.5 0.15 st_m st_go vss vss 1}
    PXS1     {PXS1 pfet_01v8 3 0.15 st_m st_go vddd vddd 1}
    NXS2     {NXS2 nfet_01v8 6 0.15 sub_tap st_m vss vss 2}
    PXS2     {PXS2 pfet_01v8 12 0.15 sub_tap st_m vddd vddd 3}
    PSL      {PSL pfet_01v8 1 0.15 xsl st_go vddd vddd 1}
    NSL      {NSL nfet_01v8 1 0.15 xsl st_go r_sl vss 1}
    SSL      {SSL nfet_01v8 2 0.25 r_sl tbias vss vss 4}
    CSL      {CSL nfet_01v8_lvt 1.8 1.8 vss xsl vss vss 1}
    NXSL1    {NXSL1 nfet_01v8 0.5 0.15 xsl_b xsl vss vss 1}
    PXSL1    {PXSL1 pfet_01v8 1 0.15 xsl_b xsl vddd vddd 1}
    PGSL_0   {PGSL_0 pfet_01v8 1 0.15 xsl_n st_go vddd vddd 1}
    PGSL_1   {PGSL_1 pfet_01v8 1 0.15 xsl_n xsl_b vddd vddd 1}
    NGSL_0   {NGSL_0 nfet_01v8 1 0.15 xsl_n st_go gsl_n0 vss 1}
    NGSL_1   {NGSL_1 nfet_01v8 1 0.15 gsl_n0 xsl_b vss vss 1}
    NXSL2    {NXSL2 nfet_01v8 1 0.15 sl_a xsl_n vss vss 1}
    PXSL2    {PXSL2 pfet_01v8 2 0.15 sl_a xsl_n vddd vddd 1}
    NXSL3    {NXSL3 nfet_01v8 2 0.15 sl_b sl_a vss vss 1}
    PXSL3    {PXSL3 pfet_01v8 4 0.15 sl_b sl_a vddd vddd 1}
    NXSL4    {NXSL4 nfet_01v8 6 0.15 sub_lat sl_b vss vss 2}
    PXSL4    {PXSL4 pfet_01v8 12 0.15 sub_lat sl_b vddd vddd 3}
    RT       {RT res_high_po_0p69 0.69 98 tbias vddd vss 3}
    TDIODE   {TDIODE nfet_01v8 0.5 0.25 tbias tbias vss vss 1}
    TDECAP   {TDECAP nfet_01v8_lvt 8 8 vss tbias vss vss 2}
    CWOUT    {CWOUT cap_mim 2.05 2.05 dl_out vss 1}
    NTR      {NTR nfet_01v8 4 0.15 trunk dl_out vss vss 1}
    PTR      {PTR pfet_01v8 8 0.15 trunk dl_out vddd vddd 2}
    CWTR     {CWTR cap_mim 2.98 2.98 trunk vss 1}
    NL0      {NL0 nfet_01v8 1.5 0.15 smp0 trunk vss vss 1}
    PL0      {PL0 pfet_01v8 3 0.15 smp0 trunk vddd vddd 1}
    CWL0     {CWL0 cap_mim 2.56 2.56 smp0 vss 1}
    NL1      {NL1 nfet_01v8 1.5 0.15 smp1 trunk vss vss 1}
    PL1      {PL1 pfet_01v8 3 0.15 smp1 trunk vddd vddd 1}
    CWL1     {CWL1 cap_mim 2.56 2.56 smp1 vss 1}
    NL2      {NL2 nfet_01v8 1.5 0.15 smp2 trunk vss vss 1}
    PL2      {PL2 pfet_01v8 3 0.15 smp2 trunk vddd vddd 1}
    CWL2     {CWL2 cap_mim 2.56 2.56 smp2 vss 1}
    NL3      {NL3 nfet_01v8 1.5 0.15 smp3 trunk vss vss 1}
    PL3      {PL3 pfet_01v8 3 0.15 smp3 trunk vddd vddd 1}
    CWL3     {CWL3 cap_mim 2.56 2.56 smp3 vss 1}
    NL4      {NL4 nfet_01v8 1.5 0.15 smp4 trunk vss vss 1}
    PL4      {PL4 pfet_01v8 3 0.15 smp4 trunk vddd vddd 1}
    CWL4     {CWL4 cap_mim 2.56 2.56 smp4 vss 1}
    NL5      {NL5 nfet_01v8 1.5 0.15 smp5 trunk vss vss 1}
    PL5      {PL5 pfet_01v8 3 0.15 smp5 trunk vddd vddd 1}
    CWL5     {CWL5 cap_mim 2.56 2.56 smp5 vss 1}
    NL6      {NL6 nfet_01v8 1.5 0.15 smpm trunk vss vss 1}
    PL6      {PL6 pfet_01v8 3 0.15 smpm trunk vddd vddd 1}
    CWL6     {CWL6 cap_mim 2.56 2.56 smpm vss 1}
    CMON     {CMON cap_mim 1.82 1.82 smpm vss 1}
    RD1      {RD1 res_high_po_0p69 0.69 98 vset vddd vss 3}
    RD2      {RD2 res_high_po_0p69 0.69 98 vss vset vss 3}
    RSET     {RSET res_high_po_0p69 0.69 98 vss nset vss 3}
    PSET     {PSET pfet_01v8_lvt 1 0.35 nset bias_p vddd vddd 1}
    PBN      {PBN pfet_01v8_lvt 1 0.35 bias_n bias_p vddd vddd 1}
    IA       {IA nfet_01v8_lvt 2 1 o1 nset ota_s vss 1}
    IB       {IB nfet_01v8_lvt 2 1 bias_p vset ota_s vss 1}
    LA       {LA pfet_01v8_lvt 1 1 o1 o1 vddd vddd 1}
    LB       {LB pfet_01v8_lvt 1 1 bias_p o1 vddd vddd 1}
    RTAIL    {RTAIL res_high_po_0p69 0.69 98 vss ota_s vss 3}
    RC1      {RC1 res_high_po_0p69 0.69 490 vcmp vddd vss 15}
    RC2      {RC2 res_high_po_0p69 0.69 98 vref vcmp vss 3}
    NOC1     {NOC1 nfet_01v8 1 0.15 oclk1 oor_clk vss vss 1}
    POC1     {POC1 pfet_01v8 2 0.15 oclk1 oor_clk vddd vddd 1}
    NOC2     {NOC2 nfet_01v8 1 0.15 oclk2 oclk1 vss vss 1}
    POC2     {POC2 pfet_01v8 2 0.15 oclk2 oclk1 vddd vddd 1}
    NOC3     {NOC3 nfet_01v8 1 0.15 oclk_b oclk2 vss vss 1}
    POC3     {POC3 pfet_01v8 2 0.15 oclk_b oclk2 vddd vddd 1}
    NTA      {NTA nfet_01v8 2 0.15 tap_nd oor_tap_c tap_ns vss 1}
    NTB      {NTB nfet_01v8 2 0.15 tap_ns oclk_b vss vss 1}
    PTA      {PTA pfet_01v8 2 0.15 tap_nd oor_tap_c vddd vddd 1}
    PTB      {PTB pfet_01v8 2 0.15 tap_nd oclk_b vddd vddd 1}
    NTI      {NTI nfet_01v8 1 0.15 oor_tap tap_nd vss vss 1}
    PTI      {PTI pfet_01v8 2 0.15 oor_tap tap_nd vddd vddd 1}
    NLA      {NLA nfet_01v8 2 0.15 lat_nd oor_lat_c lat_ns vss 1}
    NLB      {NLB nfet_01v8 2 0.15 lat_ns oclk_b vss vss 1}
    PLA      {PLA pfet_01v8 2 0.15 lat_nd oor_lat_c vddd vddd 1}
    PLB      {PLB pfet_01v8 2 0.15 lat_nd oclk_b vddd vddd 1}
    NLI      {NLI nfet_01v8 1 0.15 oor_lat lat_nd vss vss 1}
    PLI      {PLI pfet_01v8 2 0.15 oor_lat lat_nd vddd vddd 1}
}

set clock_gen_rows [concat \
    [split_rows $clock_gen [pick $clock_gen nfet_01v8] 48] \
    [split_rows $clock_gen [pick $clock_gen {pfet_01v8 pfet_01v8_lvt}] 48] \
    [split_rows $clock_gen [pick $clock_gen nfet_01v8_lvt] 48] \
    [list [list plain [concat [pick $clock_gen cap_mim] [pick $clock_gen res_high_po_0p69]]]]]
set clock_gen_ports {clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
    oor_smp oor_tap oor_lat oor_clk vddd vss}

# core: comparators in one row with a dummy at each end and the delay line at the centre,
# the clock generator turned over above the bus channel and centred on the delay line
set core_row {
    dummy_left comparator_dummy {}
    xoorh comparator {inp voutp inn voutn tapp t13 tapn t3 vcm vcm smp oor_smp tap oor_tap lat oor_lat q oorh qb oorhb}
    xcmp0 comparator {inp vinp inn vinn tapp t3 tapn t13 vcm vcm smp smp0 tap sub_tap lat sub_lat q d0 qb d0b}
    xcmp1 comparator {inp vinp inn vinn tapp t5 tapn t11 vcm vcm smp smp1 tap sub_tap lat sub_lat q d1 qb d1b}
    xcmp2 comparator {inp vinp inn vinn tapp t7 tapn t9 vcm vcm smp smp2 tap sub_tap lat sub_lat q d2 qb d2b}
    xdelay delay_line {in dl_in out dl_out}
    xcmp3 comparator {inp vinp inn vinn tapp t9 tapn t7 vcm vcm smp smp3 tap sub_tap lat sub_lat q d3 qb d3b}
    xcmp4 comparator {inp vinp inn vinn tapp t11 tapn t5 vcm vcm smp smp4 tap sub_tap lat sub_lat q d4 qb d4b}
    xcmp5 comparator {inp vinp inn vinn tapp t13 tapn t3 vcm vcm smp smp5 tap sub_tap lat sub_lat q d5 qb d5b}
    xoorl comparator {inp voutn inn voutp tapp t13 tapn t3 vcm vcm smp oor_smp tap oor_tap lat oor_lat q oorl qb oorlb}
    dummy_right comparator_dummy {}
}
set tree_nets {smp0 smp1 smp2 smp3 smp4 smp5}
set core_ports {vinp vinn voutp voutn vcm t3 t5 t7 t9 t11 t13 clk c0 c1 c2 c3 c4 c5 phi1e phi1 phi2 oor_clk
    d0 d1 d2 d3 d4 d5 oorh oorl vddd vss}

proc place_cell {cell instance x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $instance
    select clear
}

proc draw_core {} {
    global core_row core_ports tree_nets cell_width cell_height port_x track_w track_pitch column_w via2 via3 row_margin
    load core
    select top cell
    delete

    # the row, and every port of its cells as a terminal under the bus channel
    set x 0
    set terminals {}
    set top 0
    foreach {instance cell nets} $core_row {
        place_cell $cell $instance $x 0
        dict for {port px} $port_x($cell) {
            set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
            lappend terminals [list $net [expr {$x + $px}] $cell_height($cell) up]
        }
        set top [expr {max($top, $cell_height($cell))}]
        if {$instance eq "xdelay"} { set centre [expr {$x + $cell_width($cell) / 2}] }
        if {$instance eq "xcmp0"} { set shield_x [list [expr {$x - 200}]] }
        if {$instance eq "xcmp5"} { lappend shield_x [expr {$x + $cell_width($cell) + 200}] }
        incr x [expr {$cell_width($cell) + 400}]
    }
    set width $x

    # the clock generator's ports come down on m2, clear of the row's m4
    set clock_x [expr {$centre - $cell_width(clock_gen) / 2}]
    set clock_ports {}
    dict for {port px} $port_x(clock_gen) { lappend clock_ports [list $port [expr {$clock_x + $px}]] }

    # nets with one terminal stay unwired
    set count {}
    foreach terminal $terminals { dict incr count [lindex $terminal 0] }
    foreach port $clock_ports { dict incr count [lindex $port 0] }
    set wired {}
    foreach terminal $terminals {
        if {[dict get $count [lindex $terminal 0]] > 1 || [lindex $terminal 0] in $core_ports} { lappend wired $terminal }
    }
    foreach port $clock_ports {
        if {[dict get $count [lindex $port 0]] > 1 || [lindex $port 0] in $core_ports} { lappend wired [list {*}$port 0 down] }
    }

    # bus channel, ports labelled at the left end of their tracks
    set labelled {}
    foreach net $core_ports { dict set labelled $net [list 0 0] }
    set terminals_x [lmap terminal $wired {lrange $terminal 0 1}]
    foreach net $core_ports { lappend terminals_x [list $net 200] }

    set branch {}
    set bus {}
    foreach terminal $terminals_x {
        lassign $terminal net x
        if {$net ni $tree_nets} {
            lappend bus $terminal
            continue
        }
        if {![dict exists $branch $net]} { dict set branch $net [list $x $x] }
        lassign [dict get $branch $net] left right
        dict set branch $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    }
    lassign [channel_tracks $bus {} {}] tracks spans

    # the sampling tree above the bus, each branch on a track of its own between grounded shields and
    # as long as the longest one, the shorter ones carried on past their comparator, so that every leaf
    # driver sees the same wire and no other edge beside it
    set longest 0
    dict for {net span} $branch { set longest [expr {max($longest, [lindex $span 1] - [lindex $span 0])}] }
    set shield_left [expr {[lindex $shield_x 0] - 80}]
    set shield_right [expr {[lindex $shield_x 1] + 80}]
    set shields [list $tracks]
    incr tracks
    foreach net $tree_nets {
        if {![dict exists $branch $net]} { continue }
        lassign [dict get $branch $net] left right
        if {($left + $right) / 2 < $centre} {
            set left [expr {$right - $longest}]
        } else {
            set right [expr {$left + $longest}]
        }
        lassign [track_piece [list $left $right]] left right
        lappend spans [list $net $tracks $left $right]
        set shield_left [expr {min($shield_left, $left)}]
        set shield_right [expr {max($shield_right, $right)}]
        incr tracks
        lappend shields $tracks
        incr tracks
    }
    set base [expr {$top + $row_margin + 200}]
    set track_y {}
    foreach span $spans {
        lassign $span net track left right
        set ty [expr {$base + $track_pitch / 2 + $track * $track_pitch}]
        dict set track_y $net $ty
        rect metal3 $left [expr {$ty - $track_w / 2}] $right [expr {$ty + $track_w / 2}]
        if {$net in $core_ports} {
            box values $left [expr {$ty - $track_w / 2}] [expr {$left + 100}] [expr {$ty + $track_w / 2}]
            label $net w metal3
        }
    }
    foreach track $shields {
        set ty [expr {$base + $track_pitch / 2 + $track * $track_pitch}]
        rect metal3 $shield_left [expr {$ty - $track_w / 2}] $shield_right [expr {$ty + $track_w / 2}]
        foreach x $shield_x { square via3 $x $ty $via3 }
    }
    foreach x $shield_x {
        rect metal4 [expr {$x - $column_w / 2}] [expr {[dict get $track_y vss] - 40}] [expr {$x + $column_w / 2}] [expr {$ty + 40}]
        square via3 $x [dict get $track_y vss] $via3
    }

    set clock_y [expr {$base + $tracks * $track_pitch + $row_margin + 200}]
    foreach terminal $wired {
        lassign $terminal net tx ty direction
        set target [dict get $track_y $net]
        if {$direction eq "up"} {
            rect metal4 [expr {$tx - $column_w / 2}] [expr {$ty - 70}] [expr {$tx + $column_w / 2}] [expr {$target + $via3 / 2 + 6}]
            square via3 $tx $target $via3
        } else {
            set landing [expr {$clock_y - 200}]
            rect metal4 [expr {$tx - $column_w / 2}] [expr {$landing - 40}] [expr {$tx + $column_w / 2}] [expr {$clock_y + 70}]
            square via3 $tx $landing $via3
            rect metal3 [expr {$tx - 40}] [expr {$landing - 40}] [expr {$tx + 40}] [expr {$landing + 200}]
            square via2 $tx [expr {$landing + 120}] $via2
            rect metal2 [expr {$tx - $via2 / 2}] [expr {$target - $via2 / 2 - 10}] [expr {$tx + $via2 / 2}] [expr {$landing + 158}]
            square via2 $tx $target $via2
        }
    }

    # clock generator turned over, its ports now on its lower edge
    place_cell clock_gen xclock $clock_x $clock_y
    select cell xclock
    upsidedown
    select clear
    puts "core: [expr {$width / 200.0}] x [expr {($clock_y + $cell_height(clock_gen)) / 200.0}] um, $tracks bus tracks"
}

draw_cell comparator $comparator $comparator_rows $comparator_ports $comparator_pairs
write_cell comparator
draw_cell delay_line $delay_line $delay_line_rows $delay_line_ports
write_cell delay_line
draw_cell clock_gen $clock_gen $clock_gen_rows $clock_gen_ports {} 0 $tree_nets
write_cell clock_gen
draw_cell comparator_dummy $comparator $comparator_rows {vddd vss} $comparator_pairs 1
draw_core
write_cell core

quit -noprompt
