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

# device tables, read from the schematics' netlists in build/netlist
# mos: name model w l drain gate source body units (split along w)
# cap: name cap_mim w l top bottom units (split along l)
# res: name res_high_po_0p69 w l end end body units (in series, split along l)
# A device's width is its total over the schematic's m, and it has m units unless units gives a count.
proc read_table {cell {units {}}} {
    set file [open build/netlist/$cell.spice]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    set table {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        set at [lsearch -glob $fields sky130_fd_pr__*]
        set model [string range [lindex $fields $at] 14 end]
        set nets [string tolower [lrange $fields 1 [expr {$at - 1}]]]
        set params {}
        foreach {match key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} [join [lrange $fields $at end]]] {
            dict set params $key $value
        }
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[string match cap_mim* $model]} {
            set name [string range [lindex $fields 0] 1 end]
            set entry [list $name cap_mim [dict get $params W] [dict get $params L] {*}$nets]
        } elseif {[string match res_* $model]} {
            set name [string range [lindex $fields 0] 1 end]
            regexp {_(\d+)p(\d+)$} $model match whole fraction
            set entry [list $name $model $whole.$fraction [dict get $params L] {*}$nets]
        } else {
            set name [string range [lindex $fields 0] 2 end]
            set width [expr {[dict get $params W] * $count}]
            set entry [list $name $model $width [dict get $params L] {*}$nets]
        }
        lappend entry [expr {[dict exists $units $name] ? [dict get $units $name] : $count}]
        dict set table $name $entry
    }
    return $table
}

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
        dict set params botc 0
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

    # drawn without its lower gate contact, a unit loses drop at its foot, so its gate sits drop / 2
    # below the middle of its box
    lassign $nets drain gate source body
    set lift [expr {[mos_kind $model] eq "p" ? 9 : 0}]
    set drop [expr {[mos_kind $model] eq "p" ? 70 : 62}]
    set cy [expr {$cy - $drop / 2}]
    set sd_x [expr {$flip * ($half_l + 29)}]
    set side_x [expr {$flip * ($half_l + 115)}]
    set sd_y [expr {$cy + $half_w - 42}]
    set gate_y [expr {$cy + $half_w + 55 + $lift}]
    set ring_y [expr {$cy + $half_w + 157 + $lift}]

    if {$draw} {
        # gate pad carried past the drain, ring bar widened under the body via
        foreach x [list [expr {$cx - $sd_x}] [expr {$cx + $sd_x}]] {
            rect metal1 [expr {$x - 26}] [expr {$sd_y - 32}] [expr {$x + 26}] [expr {$sd_y + 32}]
        }
        rect metal1 $cx [expr {$gate_y - 26}] [expr {$cx + $side_x + $flip * 38}] [expr {$gate_y + 26}]
        rect metal1 [expr {$cx - $side_x - 38}] [expr {$ring_y - 32}] [expr {$cx - $side_x + 38}] [expr {$ring_y + 32}]
    }

    # a source and drain of one net are joined on metal 2 and reach their track on one stub
    set ends [list [list $source [expr {$cx - $sd_x}] $sd_y m1]]
    if {$drain eq $source} {
        if {$draw} {
            global via1
            square via1 [expr {$cx + $sd_x}] $sd_y $via1
            rect metal2 [expr {$cx - abs($sd_x) - 28}] [expr {$sd_y - 32}] [expr {$cx + abs($sd_x) + 28}] [expr {$sd_y + 32}]
        }
    } else {
        lappend ends [list $drain [expr {$cx + $sd_x}] $sd_y m1]
    }
    return [list {*}$ends \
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
proc channel_tracks {terminals column_of partner {axis ""} {shield_columns {}} {shielded {}} {middle 0} {first {}}} {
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
    # nets in first take the lowest tracks, nearest their terminals, each with a free track above it
    set lowest {}
    foreach net $first {
        set at [lsearch -exact -index 0 $list [list $net]]
        if {$at < 0} { continue }
        lappend lowest [list $net {*}[lindex $list $at 2]]
        set list [lreplace $list $at $at]
    }
    lassign [pack_tracks $list] tracks assigned
    if {[llength $lowest]} {
        set offset [expr {2 * [llength $lowest]}]
        set assigned [lmap span $assigned {lreplace $span 1 1 [expr {[lindex $span 1] + $offset}]}]
        set k 0
        foreach span $lowest {
            lappend assigned [linsert $span 1 $k]
            incr k 2
        }
        incr tracks $offset
    }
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

# the net of a row whose units are all alike with their gates on one net in strapped, or ""
proc row_strap {units dummy strapped} {
    set shared ""
    set size ""
    foreach unit $units {
        set entry [lindex $unit 1]
        if {[kind [lindex $entry 1]] ni {n p}} { return "" }
        set gate [lindex [unit_nets $entry $dummy] 1]
        if {$gate ni $strapped || ($shared ne "" && $gate ne $shared)} { return "" }
        set this [list [lindex $entry 1] {*}[unit_sizes $entry]]
        if {$size ne "" && $this ne $size} { return "" }
        set shared $gate
        set size $this
    }
    return $shared
}

# terminals of a strapped row: the gates are joined on metal 1, so only the one nearest middle goes on
proc strap_terminals {terminals net middle} {
    set best ""
    foreach terminal $terminals {
        if {[lindex $terminal 0] ne $net} { continue }
        if {$best eq "" || abs([lindex $terminal 1] - $middle) < abs([lindex $best 1] - $middle)} { set best $terminal }
    }
    set kept [lsearch -all -inline -exact -index 0 -not $terminals $net]
    return [linsert $kept 0 $best]
}

# draws a cell from its table and rows: every row has a channel of m3 tracks above it, and a net
# in more than one row, or a port, runs on an m4 column near its terminals (ports up to the top edge).
# A row is {mirror TOKENS}, whose second half is the first one mirrored with partners swapped
# (tokens starting with = keep their own name, for common-centroid groups), or {plain TOKENS}.
# Rows are centred on one axis.
proc draw_cell {cell table rows ports {partners {}} {dummy 0} {shielded {}} {first {}} {strapped {}}} {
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
    set straps {}
    foreach units $shifted {
        set strap [row_strap $units $dummy $strapped]
        lappend straps $strap
        set terminals {}
        foreach unit $units {
            lassign $unit instance entry cx height flip index
            lappend terminals {*}[unit_terminals $entry $dummy $cx 0 0 $flip $index]
        }
        if {$strap ne ""} { set terminals [strap_terminals $terminals $strap $axis] }
        foreach terminal $terminals {
            lassign $terminal net x
            if {![dict exists $rows_of $net] || $k ni [dict get $rows_of $net]} { dict lappend rows_of $net $k }
            dict lappend xs $net $x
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

    # rows up into place with their units' tops in line, so that every terminal lies close under
    # its channel, and channels over them
    set y 0
    set parked 0
    set low {}
    set high {}
    foreach units $shifted row $rows strap $straps {
        set tallest 0
        foreach unit $units { set tallest [expr {max($tallest, [lindex $unit 3])}] }
        set top [expr {$y + $tallest}]
        set terminals {}
        foreach unit $units {
            lassign $unit instance entry cx height flip index
            set foot [expr {$top - $height}]
            if {$foot != $parked} {
                select cell $instance
                move n [expr {$foot - $parked}]
                select clear
            }
            lappend terminals {*}[unit_terminals $entry $dummy $cx [expr {$foot + $height / 2}] 1 $flip $index]
        }
        if {$strap ne ""} {
            set gates [lsearch -all -inline -exact -index 0 $terminals $strap]
            set xs_gate [lmap terminal $gates {lindex $terminal 1}]
            set gate_y [lindex $gates 0 2]
            rect metal1 [expr {[tcl::mathfunc::min {*}$xs_gate] - 40}] [expr {$gate_y - 2}] \
                [expr {[tcl::mathfunc::max {*}$xs_gate] + 38}] [expr {$gate_y + 26}]
            set terminals [strap_terminals $terminals $strap $axis]
        }
        set base [expr {$top + $row_margin}]
        set mirrored [expr {$symmetric && [lindex $row 0] eq "mirror" ? $axis : ""}]
        lassign [channel_tracks $terminals $column_of $partner $mirrored $shield_columns $shielded $axis $first] tracks spans raised shields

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
set comparator [read_table comparator {
    TP 4 TN 4 BPI 2 BNI 2 BPIP 8 BNIP 8 BPT 3 BNT 3 BPTP 6 BNTP 6 INP 4 INN 4 TAIL 2 CSP 2 CSN 2
    PIONa 3 PIONb 3 PIONI 4 NIONI 2 PTONa 2 PTONb 2 NTONa 2 NTONb 2 PTONI 2 PLC2 2
}]

# each half mirrors the other with its partners swapped, so the top plates see the same wiring; the input
# pair and the sampling pair are common-centroid as quads across two rows, and the logic row comes last,
# above every top-plate track, with each gate's n and p devices side by side. The latch's buffers stand
# next to it and each set-reset gate on the side of the buffer that drives it, so that outp_b and setb_p
# stay within their half.
set comparator_rows {
    {mirror {NSRQBa NSRQBb BPT BPI TP TAIL:1 NBP2 NBP1 LNP INP:2}}
    {mirror {PSRQBa PSRQBb CKP PBP2 PBP1 ROP RXP LPP INN:2}}
    {mirror {BPTP BPIP CSP:1}}
    {mirror {CSN:1}}
    {plain {NIONa NIONb PIONa PIONb PIONI NIONI NTONa NTONb PTONa PTONb PTONI NTONI
            NLD1 PLD1 PLD2 NLD2 NLCNa NLCNb PLCNa PLCNb PLC2 NLC2}}
}
set comparator_pairs {
    BPI BNI BPIP BNIP BPT BNT BPTP BNTP CSP CSN CKP CKN INP INN LNP LNN LPP LPN RXP RXN ROP RON
    PBP1 PBN1 NBP1 NBN1 PBP2 PBN2 NBP2 NBN2 PSRQa PSRQBa PSRQb PSRQBb NSRQa NSRQBa NSRQb NSRQBb TP TN
    inp inn tapp tapn bp bn tp tn xp xn outp outn outp_b outn_b setb_p setb_n q qb srq_s srqb_s
}
set comparator_ports {inp inn tapp tapn vcm smp tap lat q qb vddd vss}

# delay line
set delay_line [read_table delay_line {DECAP 8 POUT 2 RD1 3 RD2 3 RSET 3 RTAIL 3}]

# load units in one array, each thermometer element spread along it
set delay_line_loads {CL0_0 CL1_0 CL1_1 CL2_0 CL2_1 CL2_2 CL2_3}
foreach unit {0 1 2 3 4 5 6 7} {
    foreach element {1 2 3 4 5 6 7} { lappend delay_line_loads CM${element}_$unit }
}
lappend delay_line_loads CBASE

# the starved stage and its buffers in the top row, in signal order, right above the load array,
# so that x, y and y1 stay inside one or two channels and the ports in and out leave at once
set delay_line_stage {STARVE SW NIN PIN PRE DET LOAD PY1 NY1 NY2 PY2 POUT NOUT}
set delay_line_wide {DECAP PDECAP}
set delay_line_rows [concat \
    [list [list plain [concat [pick $delay_line res_high_po_0p69] $delay_line_wide]]] \
    [split_rows $delay_line [concat [pick $delay_line nfet_01v8 $delay_line_stage] \
        [pick $delay_line nfet_01v8_lvt [concat {CL* CM* CBASE} $delay_line_stage $delay_line_wide]]] 48] \
    [split_rows $delay_line [pick $delay_line {pfet_01v8 pfet_01v8_lvt} [concat $delay_line_stage $delay_line_wide]] 48] \
    [split_rows $delay_line $delay_line_loads 40] \
    [list [list plain $delay_line_stage]]]
set delay_line_first {y x y1 y2 inb}
set delay_line_ports {in out c0 c1 c2 c3 c4 c5 vddd vss}

# clock generator
set clock_gen [read_table clock_gen {
    NIB1 2 PIB1 2 DECAP 8 NIBR 2 RPRE 2 RPRE2 2 RCAS 2 RV 3 NE1 2 PE1 3 NP2D 2 PP2D 3 NXS2 2 PXS2 3
    NXSL4 2 PXSL4 3 RT 3 TDECAP 2 PTR 2 RD1 3 RD2 3 RSET 3 RTAIL 3 RC1 15 RC2 3
}]


# the trunk and leaf drivers of the sampling tree in the top row, next to the ports, each leaf's nfet
# as far from its pfet as every other leaf's
set clock_gen_tree {NL0 NL1 NL2 PL0 PL1 PL2 NTR PTR NL6 PL6 PL3 PL4 PL5 NL3 NL4 NL5}
set clock_gen_rows [concat \
    [split_rows $clock_gen [pick $clock_gen nfet_01v8 $clock_gen_tree] 48] \
    [split_rows $clock_gen [pick $clock_gen {pfet_01v8 pfet_01v8_lvt} $clock_gen_tree] 48] \
    [split_rows $clock_gen [pick $clock_gen nfet_01v8_lvt] 48] \
    [list [list plain [concat [pick $clock_gen cap_mim] [pick $clock_gen res_high_po_0p69]]]] \
    [list [list plain $clock_gen_tree]]]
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

    # the sampling tree above the bus, each branch on a track of its own between grounded shields, a free
    # track away from either, and as long as the longest one, the shorter ones carried on past their comparator, so that every leaf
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
        incr tracks
        lappend spans [list $net $tracks $left $right]
        set shield_left [expr {min($shield_left, $left)}]
        set shield_right [expr {max($shield_right, $right)}]
        incr tracks 2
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
draw_cell delay_line $delay_line $delay_line_rows $delay_line_ports {} 0 {} $delay_line_first x
write_cell delay_line
draw_cell clock_gen $clock_gen $clock_gen_rows $clock_gen_ports {} 0 $tree_nets trunk
write_cell clock_gen
draw_cell comparator_dummy $comparator $comparator_rows {vddd vss} $comparator_pairs 1
draw_core
write_cell core

quit -noprompt
