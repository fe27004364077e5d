units internal
snap internal
drc off
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out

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
# mos: name model w l drain gate source body units
# cap: name cap_mim w l top bottom units (split along l)

proc mos_kind {model} {
    if {[string match "*pfet*" $model]} { return p }
    return n
}

proc unit_sizes {entry} {
    lassign $entry name model w l
    set units [lindex $entry end]
    if {$model eq "cap_mim"} {
        return [list $w [expr {$l / double($units)}]]
    }
    return [list [expr {$w / double($units)}] $l]
}

# the nets of one unit, with every net tied off in a dummy
proc unit_nets {entry dummy} {
    lassign $entry name model
    if {$model eq "cap_mim"} {
        set nets [lrange $entry 4 5]
        if {$dummy} { set nets {vss vss} }
    } else {
        set nets [lrange $entry 4 7]
        if {$dummy} {
            set tie [expr {[mos_kind $model] eq "p" ? "vddd" : "vss"}]
            set nets [list $tie $tie $tie $tie]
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
proc unit_terminals {entry dummy cx cy {draw 0} {flip 1}} {
    lassign $entry name model
    lassign [unit_sizes $entry] w l
    set nets [unit_nets $entry $dummy]
    set half_w [expr {round($w * 100)}]
    set half_l [expr {round($l * 100)}]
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

# spans of each net over its terminals in one channel, out to its column if it has one;
# a net and its partner are packed as one
proc channel_tracks {terminals column_of partner} {
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
            if {[dict exists $column_of $net]} {
                set cx [dict get $column_of $net]
                dict set spans $net [list [expr {min($x, $cx)}] [expr {max($x, $cx)}]]
            }
        }
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    }
    set list {}
    set done {}
    dict for {net span} $spans {
        if {$net in $done} { continue }
        lassign $span left right
        set piece [list [expr {$left - 45}] [expr {max($right + 45, $left - 45 + 160)}]]
        if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} {
            set other [dict get $partner $net]
            lassign [dict get $spans $other] left right
            set other_piece [list [expr {$left - 45}] [expr {max($right + 45, $left - 45 + 160)}]]
            lassign $piece a b
            lassign $other_piece c d
            if {$a < $d + 120 && $b > $c - 120} {
                lappend list [list [list $net] $a $piece]
            } else {
                lappend list [list [list $net $other] [expr {min($a, $c)}] $piece $other_piece]
                lappend done $other
            }
        } else {
            lappend list [list [list $net] [lindex $piece 0] $piece]
        }
    }
    return [pack_tracks $list]
}

# a free place for a column near x, clear of other columns and of every capacitor; with an axis,
# a place whose mirror is free as well
proc column_free {x taken blocked} {
    global column_pitch
    if {$x < 100} { return 0 }
    foreach other $taken {
        if {abs($x - $other) < $column_pitch} { return 0 }
    }
    foreach range $blocked {
        lassign $range left right
        if {$x > $left - 100 && $x < $right + 100} { return 0 }
    }
    return 1
}

proc column_place {x taken blocked {axis ""}} {
    global column_pitch
    for {set step 0} {$step < 4000} {incr step} {
        set try [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 20}]
        if {![column_free $try $taken $blocked]} { continue }
        if {$axis eq ""} { return $try }
        set mirror [expr {2 * $axis - $try}]
        if {abs($mirror - $try) >= $column_pitch && [column_free $mirror $taken $blocked]} { return $try }
    }
    error "no room for a column near $x"
}

# draws a cell from its table and rows: every row has a channel of m3 tracks above it, and a net
# in more than one row, or a port, runs on an m4 column near its terminals (ports up to the top edge).
# A row is {mirror TOKENS}, whose second half is the first one mirrored with partners swapped
# (tokens starting with = keep their own name, for common-centroid groups), or {plain TOKENS}.
# Rows are centred on one axis.
proc draw_cell {cell table rows ports {partners {}} {dummy 0}} {
    global track_w track_pitch column_w row_margin via1 via2 via3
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
            lappend units [list ${name}_$index $entry [expr {$x + $width / 2}] $height $width $flip]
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
            lassign $unit instance entry cx height unit_width flip
            select cell $instance
            move e $shift
            select clear
            set cx [expr {$cx + $shift}]
            if {[lindex $entry 1] eq "cap_mim"} {
                lappend blocked [list [expr {$cx - $unit_width / 2}] [expr {$cx + $unit_width / 2}]]
            }
            lappend moved [list $instance $entry $cx $height $flip]
        }
        lappend shifted $moved
    }
    set right [expr {2 * $axis}]

    # columns, mirrored for partners
    set rows_of {}
    set xs {}
    set k 0
    foreach units $shifted {
        foreach unit $units {
            lassign $unit instance entry cx height flip
            foreach terminal [unit_terminals $entry $dummy $cx 0 0 $flip] {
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
        if {[dict exists $partner $net] && [dict exists $xs [dict get $partner $net]]} {
            set here [column_place $mean [dict values $column_of] $blocked $axis]
            dict set column_of $net $here
            dict set column_of [dict get $partner $net] [expr {2 * $axis - $here}]
        } else {
            dict set column_of $net [column_place $mean [dict values $column_of] $blocked]
        }
    }
    foreach cx [dict values $column_of] { set right [expr {max($right, $cx + 100)}] }

    # rows up into place, channels over them
    set y 0
    set parked 0
    set low {}
    set high {}
    foreach units $shifted {
        set top $y
        set terminals {}
        foreach unit $units {
            lassign $unit instance entry cx height flip
            if {$y != $parked} {
                select cell $instance
                move n [expr {$y - $parked}]
                select clear
            }
            lappend terminals {*}[unit_terminals $entry $dummy $cx [expr {$y + $height / 2}] 1 $flip]
            set top [expr {max($top, $y + $height)}]
        }
        set base [expr {$top + $row_margin}]
        lassign [channel_tracks $terminals $column_of $partner] tracks spans

        set track_y {}
        foreach span $spans {
            lassign $span net track left right_end
            set ty [expr {$base + $track_pitch / 2 + $track * $track_pitch}]
            dict set track_y $net $ty
            rect metal3 $left [expr {$ty - $track_w / 2}] $right_end [expr {$ty + $track_w / 2}]
            if {[dict exists $column_of $net]} {
                square via3 [dict get $column_of $net] $ty $via3
                if {![dict exists $low $net]} { dict set low $net $ty }
                dict set high $net $ty
            }
        }
        foreach terminal $terminals {
            lassign $terminal net tx ty layer
            set target [dict get $track_y $net]
            if {$layer eq "m1"} {
                square via1 $tx $ty $via1
                rect metal2 [expr {$tx - $via2 / 2}] [expr {$ty - $via1 / 2 - 6}] [expr {$tx + $via2 / 2}] [expr {$target + $via2 / 2 + 10}]
                square via2 $tx $target $via2
            } else {
                rect metal4 [expr {$tx - $column_w / 2}] $ty [expr {$tx + $column_w / 2}] [expr {$target + $via3 / 2 + 6}]
                square via3 $tx $target $via3
            }
        }
        set y [expr {$base + $tracks * $track_pitch + $row_margin}]
        incr parked -20000
    }
    set height $y

    foreach {net cx} $column_of {
        set bottom [expr {[dict get $low $net] - 40}]
        set top [expr {$net in $ports ? $height : [dict get $high $net] + 40}]
        rect metal4 [expr {$cx - $column_w / 2}] $bottom [expr {$cx + $column_w / 2}] $top
        if {$net in $ports} {
            box values [expr {$cx - $column_w / 2}] [expr {$height - 70}] [expr {$cx + $column_w / 2}] $height
            label $net n metal4
            dict set port_x($cell) $net $cx
        }
    }
    set cell_width($cell) $right
    set cell_height($cell) $height
    puts "$cell: $count units, [llength $rows] rows, [dict size $column_of] columns, [expr {$right / 200.0}] x [expr {$height / 200.0}] um"
}

# comparator
set comparator {
    TP     {TP nfet_01v8_lvt 20 0.15 tp smp vcm vss 4}
    TN     {TN nfet_01v8_lvt 20 0.15 tn smp vcm vss 4}
    BPI    {BPI nfet_01v8_lvt 6 0.15 bp in_on inp vss 2}
    BPIP   {BPIP pfet_01v8_lvt 34 0.35 bp in_onb inp inp 8}
    BNI    {BNI nfet_01v8_lvt 6 0.15 bn in_on inn vss 2}
    BNIP   {BNIP pfet_01v8_lvt 34 0.35 bn in_onb inn inn 8}
    BPT    {BPT nfet_01v8_lvt 4 0.15 bp tap_on tapp vss 1}
    BPTP   {BPTP pfet_01v8_lvt 12 0.35 bp tap_onb tapp vddd 3}
    BNT    {BNT nfet_01v8_lvt 4 0.15 bn tap_on tapn vss 1}
    BNTP   {BNTP pfet_01v8_lvt 12 0.35 bn tap_onb tapn vddd 3}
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

# each half mirrors the other; the sampling pair, its switches and the input pair are common-centroid
set comparator_rows {
    {mirror {NSRQa NSRQb NBP2 NBP1 LNP TAIL:1 BPT BPI =TP:1 =TN:2 =TP:1 =INP:1 =INN:2 =INP:1}}
    {mirror {PSRQa PSRQb PBP2 PBP1 ROP RXP LPP CKP}}
    {plain {NIONa NIONb NIONI NTONa NTONb NTONI NLD1 NLD2 NLCNa NLCNb NLC2
            PIONa PIONb PIONI PTONa PTONb PTONI PLD1 PLD2 PLCNa PLCNb PLC2}}
    {mirror {BPTP BPIP =CSP:1 =CSN:1}}
}
set comparator_pairs {
    BPI BNI BPIP BNIP BPT BNT BPTP BNTP CSP CSN CKP CKN INP INN LNP LNN LPP LPN RXP RXN ROP RON
    PBP1 PBN1 NBP1 NBN1 PBP2 PBN2 NBP2 NBN2 PSRQa PSRQBa PSRQb PSRQBb NSRQa NSRQBa NSRQb NSRQBb TP TN
    inp inn tapp tapn bp bn tp tn xp xn outp outn outp_b outn_b setb_p setb_n q qb srq_s srqb_s
}
set comparator_ports {inp inn tapp tapn vcm smp tap lat q qb vddd vss}

draw_cell comparator $comparator $comparator_rows $comparator_ports $comparator_pairs
gds write $out/comparator.gds

quit -noprompt
