# ----------------------------------------------------------------------------
# balun_core.tcl  layout of the balun core
# ----------------------------------------------------------------------------
# Coordinates are in um in the frame of the top cell.

# ---------------------------------------------------------------- sizes that move

# The pair keeps the schematic's fingers: M1 (72/1.78) as eight of 9 um, M2
# (32/0.5) as four of 8 um and M7 (24/1.78) as two of 12 um. A new width or
# length starts a new diffusion, so each half holds one four-finger M1
# island and one two-finger M2 island, and the right half mirrors pair_half
# about M7.
set in_finger       9
set fbi_finger      8
set replica_finger  12
set in_length       1.78
set fbi_length      0.5
set pair_half       {pair.M1 pair.M1 pair.M1 pair.M1 pair.M2 pair.M2}
set replica_fingers 2

# ---------------------------------------------------------------- devices

# finger is the width of one finger, as the generator takes it. fb.MPT
# stands for MPT1 and MPT2, which share all four nets. fb_amp and
# fb_replica each have a DONE_N of their own.
#   device      type  finger           length       drain     gate       source
set device_table [subst {
    pair.M1     nfet  $in_finger       $in_length   OUTN      IN         SRC
    pair.M2     nfet  $fbi_finger      $fbi_length  OUTP      FBI        SRC
    pair.M3     nfet  10.42            0.5          SRC       VBC        TAIL
    pair.M4     nfet  10.42            0.5          TAIL      VBN        VSS
    rep.M7      nfet  $replica_finger  $in_length   RD        VDAC       RN
    rep.M8      nfet  10.42            0.5          RN        VBC        RT
    rep.M9      nfet  10.42            0.5          RT        VBN        VSS
    rep.M10     pfet  20               0.5          FOLLOWER  VBP        VDD
    rep.M11     pfet  20               0.5          VSS       RN         FOLLOWER
    rep.M12     pfet  8                0.15         RP        SWITCH     FOLLOWER
    rep.M13     pfet  4.5              0.15         RP        SWITCH_N   RP
    rep.M14     pfet  0.42             6            SWITCH    REP_DONE_N VDD
    rep.M15     nfet  0.42             0.15         SWITCH    REP_DONE_N VSS
    rep.M16     nfet  20               10           VSS       RP         VSS
    rep.M17     pfet  10               10           VDD       SWITCH     VDD
    fb.M1       pfet  20               0.5          FS        VBPF       VDD
    fb.M2       pfet  20               0.5          VSS       SRC        FS
    fb.M3       nfet  10               0.5          FBO       FS         FT
    fb.M4       nfet  10               0.5          FBB       RP         FT
    fb.M5A      nfet  6                2            FT        G          S5A
    fb.M5B      nfet  6                2            FT        G          S5B
    fb.M7       nfet  1                0.15         VBPF      FB_DONE_N  VBP
    fb.MR       nfet  6                2            X         G          SR
    fb.MFX      nfet  5                2            VDD       X          XS
    fb.MFH      nfet  5                2            VDD       VREFH      XR
    fb.MFL      nfet  5                2            VDD       VREFL      XR
    fb.MSX      nfet  10               1            XS        VBN        VSS
    fb.MSR      nfet  10               1            XR        VBN        VSS
    fb.MPT      pfet  20               0.5          PT        VBP        VDD
    fb.MPA      pfet  7.5              0.5          DA        XS         PT
    fb.MPB      pfet  7.5              0.5          G         XR         PT
    fb.MNA      nfet  3                3            DA        DA         VSS
    fb.MNB      nfet  3                3            G         DA         VSS
    fb.MK       nfet  5                0.5          K         VBN        VSS
    fb.MD       nfet  1                0.5          G         K          VSS
    fb.MKP1     pfet  0.42             4            KP        VSS        VDD
    fb.MKP2     pfet  0.42             4            K         VSS        KP
}]
set devices {}
foreach {name type finger length drain gate source} $device_table {
    dict set devices $name [dict create type $type finger $finger length $length \
        drain $drain gate $gate source $source]
}

# Every unit of the loads and of the tail reference is a res_high_po_1p41
# with its lower head on one net and its upper head on the other.
#   unit        length  lower  upper
set resistor_table {
    pair.R1A     4.87   VDD    OUTNM
    pair.R1B     4.87   OUTN   OUTNM
    pair.R2A     4.87   VDD    OUTPM
    pair.R2B     4.87   OUTP   OUTPM
    fb.R1A      16.12   VDD    FBOM
    fb.R1B      16.12   FBO    FBOM
    fb.R2A      16.12   VDD    FBBM
    fb.R2B      16.12   FBB    FBBM
    fb.R6A      16.12   VDD    REFM
    fb.R6B      16.12   X      REFM
    rep.R3A     16.12   VDD    RDM
    rep.R3B     16.12   RD     RDM
    fb.R5A       7.54   S5A    VSS
    fb.R5B       7.54   S5B    VSS
    fb.R7        7.54   SR     VSS
}
foreach {name length lower upper} $resistor_table {
    set res_length($name) $length
    set res_nets($name)   [list $lower $upper]
}

# The filter units (res_high_po_0p35, 118 um) lie in two bands, R8 in an
# n-well on VDD below R4 over the substrate. Each chain turns at every unit
# and so starts and ends on the right, VBPF and FOLLOWER at the bottom.
#   unit        left      right
set r8_table {
    fb.R8R      VBPM17    VBPF
    fb.R8Q      VBPM17    VBPM16
    fb.R8P      VBPM15    VBPM16
    fb.R8O      VBPM15    VBPM14
    fb.R8N      VBPM13    VBPM14
    fb.R8M      VBPM13    VBPM12
    fb.R8L      VBPM11    VBPM12
    fb.R8K      VBPM11    VBPM10
    fb.R8J      VBPM9     VBPM10
    fb.R8I      VBPM9     VBPM8
    fb.R8H      VBPM7     VBPM8
    fb.R8G      VBPM7     VBPM6
    fb.R8F      VBPM5     VBPM6
    fb.R8E      VBPM5     VBPM4
    fb.R8D      VBPM3     VBPM4
    fb.R8C      VBPM3     VBPM2
    fb.R8B      VBPM1     VBPM2
    fb.R8A      VBPM1     VBP
}
set r4_table {
    rep.R4A     FILTER1   FOLLOWER
    rep.R4B     FILTER1   FILTER2
    rep.R4C     FILTER3   FILTER2
    rep.R4D     FILTER3   FILTER4
    rep.R4E     FILTER5   FILTER4
    rep.R4F     FILTER5   FILTER6
    rep.R4G     FILTER7   FILTER6
    rep.R4H     FILTER7   FILTER8
    rep.R4I     FILTER9   FILTER8
    rep.R4J     FILTER9   FILTER10
    rep.R4K     FILTER11  FILTER10
    rep.R4L     FILTER11  RP
}
set filter_length 118

proc filter_units {table} {
    set names {}
    foreach {name left right} $table {
        set ::res_nets($name) [list $left $right]
        lappend names $name
    }
    return $names
}
set r8_order [filter_units $r8_table]
set r4_order [filter_units $r4_table]

# ---------------------------------------------------------------- drawing helpers

proc um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.37
    square via2 $x $y 0.28
}

# Magic's via3 is the cut with its metal3 enclosure, 0.32 um square
proc via3 {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# metal3 between two metal2 points
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
}

proc pin {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
}

proc place {name cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [um $x]um [um $y]um
    identify $name
}

# The kit's own ring metal (viagl and so on) leaves notches under 0.14 um and
# mcon closer than 0.19 um at its corners, so metal1 is drawn here on the two
# vertical sides only.
proc ring_sides {x1 y1 x2 y2} {
    foreach x [list $x1 $x2] {
        vwire viali $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
        vwire m1 $x [expr {$y1 - 0.115}] [expr {$y2 + 0.115}] 0.23
    }
}

# p-tap ring in substrate, or n-tap ring with its well
proc tap_ring {type x1 y1 x2 y2} {
    set well [expr {$type eq "pfet" ? "nwell" : "pwell"}]
    rect $well [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    if {$type eq "pfet"} {
        sky130::guard_ring_draw nsc nsd
    } else {
        sky130::guard_ring_draw psc psd
    }
    ring_sides $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- transistor rows

# gate pad and tap ring centre beyond the diffusion edge, as the kit draws them
array set pad_offset  {nfet 0.275 pfet 0.32}
array set ring_offset {nfet 0.785 pfet 0.83}
set island_gap 0.5

# Below 0.19 um the kit spaces the fingers for a poly contact between them
# and puts the contacts of neighbouring fingers on alternate sides.
proc pitch {length} {
    expr {max($length + 0.29, 0.48)}
}

proc island_width {length count} {
    expr {$count * [pitch $length] + 0.29}
}

# Width, length and nets (drain, gate, source) of finger i of a sequence. A
# dummy (dummy:NET) has all three on NET and takes the width and length of
# the nearest device with a stripe on NET, or else of the nearest device.
proc finger {sequence i} {
    set name [lindex $sequence $i]
    if {![string match dummy:* $name]} {
        set device [dict get $::devices $name]
        return [list [dict get $device finger] [dict get $device length] \
            [dict get $device drain] [dict get $device gate] [dict get $device source]]
    }
    set net [string range $name 6 end]
    foreach wanted [list $net ""] {
        for {set step 1} {$step < [llength $sequence]} {incr step} {
            foreach j [list [expr {$i - $step}] [expr {$i + $step}]] {
                set other [lindex $sequence $j]
                if {$j < 0 || $other eq "" || [string match dummy:* $other]} continue
                set device [dict get $::devices $other]
                if {$wanted eq "" || $wanted in [dict values [dict filter $device key drain source]]} {
                    return [list [dict get $device finger] [dict get $device length] $net $net $net]
                }
            }
        }
    }
    error "row of dummies only"
}

# Split a finger sequence into islands of one diffusion. A finger joins the
# island before it when it has the same width and length and a net on the
# facing stripe, and is turned to face it; the first finger of an island is
# turned so that the next one can join. Returns {width length stripes
# gates} per island.
proc split_islands {sequence} {
    set islands {}
    set stripes {}
    set count [llength $sequence]
    for {set i 0} {$i < $count} {incr i} {
        lassign [finger $sequence $i] width length drain gate source
        set shared [lindex $stripes end]
        if {$stripes ne {} && $width == $island_width && $length == $island_length &&
            $shared in [list $drain $source]} {
            lappend stripes [expr {$shared eq $source ? $drain : $source}]
            lappend gates $gate
            continue
        }
        if {$stripes ne {}} {
            lappend islands [list $island_width $island_length $stripes $gates]
        }
        set right $drain
        if {$i + 1 < $count} {
            lassign [finger $sequence [expr {$i + 1}]] next_width next_length next_drain next_gate next_source
            set next [list $next_drain $next_source]
            if {$next_width == $width && $next_length == $length && $drain ni $next && $source in $next} {
                set right $source
            }
        }
        set stripes [list [expr {$right eq $drain ? $source : $drain}] $right]
        set gates   [list $gate]
        set island_width  $width
        set island_length $length
    }
    lappend islands [list $island_width $island_length $stripes $gates]
}

# A row of islands centred on (x, y) in one tap ring; islands of different
# finger widths share the centre line. Neighbouring gates of one net are
# joined in metal1 on both pad rows, an island's end stripe is tied over the
# top pad row to a gate of its own net beside it (dummies, diodes), and an
# end stripe of the ring's net (VSS, or the well's net) is tied to the ring.
# The row is kept in rows, each gate with its two pad rows.
proc row {name type x y sequence {ring_net VSS}} {
    foreach device [lsort -unique $sequence] {
        if {[string match dummy:* $device]} continue
        if {[dict get $::devices $device type] ne $type} {
            error "$device does not fit row $name"
        }
    }
    set islands [split_islands $sequence]
    set total [expr {-$::island_gap}]
    set widest 0
    foreach island $islands {
        lassign $island width length stripes
        set total [expr {$total + [island_width $length [expr {[llength $stripes] - 1}]] + $::island_gap}]
        set widest [expr {max($widest, $width)}]
    }

    set stripe_list {}
    set gate_list   {}
    set left [expr {$x - $total / 2.0}]
    set index 0
    foreach island $islands {
        lassign $island width length stripes gates
        set count [llength $gates]
        set pitch [pitch $length]
        set span  [island_width $length $count]
        set cx    [expr {$left + $span / 2.0}]
        set top        [expr {$y + $width / 2.0}]
        set pad_top    [expr {$top + $::pad_offset($type)}]
        set pad_bottom [expr {$y - $width / 2.0 - $::pad_offset($type)}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $width l $length nf $count guard 0]
        place ${name}_$index $cell $cx $y

        set xs {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend xs [expr {$cx + ($i - $count / 2.0) * $pitch}]
            lappend stripe_list [lindex $xs end] [lindex $stripes $i]
        }
        set gs {}
        for {set j 0} {$j < $count} {incr j} {
            lappend gs [expr {$cx + ($j + 0.5 - $count / 2.0) * $pitch}]
            lappend gate_list [lindex $gs end] [lindex $gates $j] $pad_top $pad_bottom
        }

        set half [expr {max(($length - 0.04) / 2.0, 0.2)}]
        foreach ypad [list $pad_top $pad_bottom] {
            set first 0
            for {set j 1} {$j <= $count} {incr j} {
                if {$j == $count || [lindex $gates $j] ne [lindex $gates $first]} {
                    hwire m1 [expr {[lindex $gs $first] - $half}] \
                        [expr {[lindex $gs [expr {$j - 1}]] + $half}] $ypad 0.23
                    set first $j
                }
            }
        }

        for {set i 0} {$i <= $count} {incr i} {
            set net [lindex $stripes $i]
            set neighbours {}
            if {$i > 0}      { lappend neighbours [expr {$i - 1}] }
            if {$i < $count} { lappend neighbours $i }
            set same 0
            foreach j $neighbours {
                if {[lindex $gates $j] eq $net} { incr same }
            }
            if {$same == 0 || $same < [llength $neighbours] && $i != 0 && $i != $count} continue
            set xs_i [lindex $xs $i]
            rect m1 [expr {$xs_i - 0.115}] [expr {$top - 0.05}] [expr {$xs_i + 0.115}] [expr {$pad_top + 0.115}]
            foreach j $neighbours {
                if {[lindex $gates $j] eq $net} {
                    set xg [lindex $gs $j]
                    rect m1 [expr {min($xs_i - 0.115, $xg - $half)}] [expr {$pad_top - 0.115}] \
                        [expr {max($xs_i + 0.115, $xg + $half)}] [expr {$pad_top + 0.115}]
                }
            }
        }
        set left [expr {$left + $span + $::island_gap}]
        incr index
    }

    set dx [expr {$total / 2.0 + 0.425}]
    set dy [expr {$widest / 2.0 + $::ring_offset($type)}]
    set ring [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
    tap_ring $type {*}$ring

    foreach {end side} [list 1 0 end 2] {
        if {[lindex $stripe_list $end] eq $ring_net} {
            set xs_end [lindex $stripe_list [expr {$end eq "end" ? "end-1" : 0}]]
            hwire m1 $xs_end [lindex $ring $side] $y 0.3
        }
    }

    dict set ::rows $name [dict create ring $ring stripes $stripe_list gates $gate_list]
}

proc row_get {name key} {
    dict get $::rows $name $key
}

proc stripes_of {name net} {
    set xs {}
    foreach {x n} [row_get $name stripes] {
        if {$n eq $net} { lappend xs $x }
    }
    return $xs
}

proc gates_of {name net} {
    set xs {}
    foreach {x n top bottom} [row_get $name gates] {
        if {$n eq $net} { lappend xs $x }
    }
    return $xs
}

# pad row of a net's gates on one side; all of them must share it
proc pad_y {name net side} {
    set ys {}
    foreach {x n top bottom} [row_get $name gates] {
        if {$n eq $net} { lappend ys [expr {$side eq "top" ? $top : $bottom}] }
    }
    set ys [lsort -unique -real $ys]
    if {[llength $ys] != 1} { error "$net gates of $name are not on one pad row" }
    return $ys
}

proc ring_x {name side} {
    lindex [row_get $name ring] [expr {$side eq "left" ? 0 : 2}]
}

proc ring_y {name side} {
    lindex [row_get $name ring] [expr {$side eq "bottom" ? 1 : 3}]
}

# metal2 strap of a net over its stripes, reaching also to any x in reach
proc strap {name net y args} {
    set xs [stripes_of $name $net]
    if {$xs eq {}} { error "no $net stripe in $name" }
    foreach x $xs { via1 $x $y }
    set all [concat $xs $args]
    hwire m2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $y
}

# metal2 strap of a net over its gates on the top or bottom pad row; the
# vias are 0.26 um tall to keep 0.14 um from the stripe ends
proc gate_strap {name net side args} {
    set y  [pad_y $name $net $side]
    set xs [lsort -real [gates_of $name $net]]
    set last ""
    foreach x $xs {
        set x_from [expr {$last ne "" && $x - $last < 0.7 ? $last : $x}]
        foreach layer {m1 m2} {
            rect $layer [expr {$x_from - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
        square via1 $x $y 0.26
        set last $x
    }
    set all [concat $xs $args]
    hwire m2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $y 0.32
    return $y
}

# ring side to a metal3 spine in metal2
proc ring_to_spine {name side y x_spine} {
    set x [ring_x $name $side]
    via1 $x $y
    hwire m2 $x $x_spine $y
    via2 $x_spine $y
}

# ---------------------------------------------------------------- resistor arrays

set head      2.16
set res_pitch 1.89

# Unit whose lower contact head starts at y. The kit draws the body 0.16 um
# shorter than l. Returns the top of the upper head.
proc res_unit {name l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        l $l guard 0]
    set body [expr {$l - 0.16}]
    place $name $cell $x [expr {$y + $::head + $body / 2.0}]
    expr {$y + 2 * $::head + $body}
}

# One array in its ring with every lower head at y and the dummies tied to
# the ring. Upper heads of one net join in metal1 between neighbours, else
# over metal2 straps above the array, innermost lowest; upper heads on
# top_rail join the ring in metal1. Lower heads on bottom_rail get a via to
# a metal2 rail, neighbouring lower heads of one net join in metal1, and the
# rest leave. Returns the ring, the exits {net x} and the rail's heads.
proc res_array {prefix order x0 y dummy_length {bottom_rail ""} {top_rail ""}} {
    set tops    {}
    set bottoms {}
    set x_last    [expr {$x0 + ([llength $order] - 1) * $::res_pitch}]
    set y_top_max [expr {$y + 2 * $::head + $dummy_length - 0.16}]

    set index 0
    foreach unit $order {
        set x [expr {$x0 + $index * $::res_pitch}]
        if {$unit eq "dummy"} {
            res_unit ${prefix}$index $dummy_length $x $y
            set side [expr {$index == 0 ? -1 : 1}]
            foreach y_head [list [expr {$y + $::head / 2.0}] [expr {$y_top_max - $::head / 2.0}]] {
                rect m1 $x [expr {$y_head - 0.5}] [expr {$x + $side * 1.27}] [expr {$y_head + 0.5}]
            }
        } else {
            set y_top [res_unit ${prefix}$index $::res_length($unit) $x $y]
            lassign $::res_nets($unit) bottom top
            dict lappend tops $top $x $y_top
            lappend bottoms $bottom $x
        }
        incr index
    }

    set ring [list [expr {$x0 - 1.27}] [expr {$y - 0.565}] \
        [expr {$x_last + 1.27}] [expr {$y_top_max + 0.565}]]
    tap_ring nfet {*}$ring

    set spans {}
    dict for {net places} $tops {
        if {$net eq $top_rail} {
            set y_head [expr {$y_top_max - $::head / 2.0}]
            rect m1 [lindex $ring 0] [expr {$y_head - 0.5}] [lindex $ring 2] [expr {$y_head + 0.5}]
            continue
        }
        lassign $places x_a y_a x_b y_b
        if {abs($x_b - $x_a) < 1.5 * $::res_pitch} {
            set y_join [expr {min($y_a, $y_b)}]
            rect m1 $x_a [expr {$y_join - 1.5}] $x_b [expr {$y_join - 0.5}]
        } else {
            lappend spans [list [expr {abs($x_b - $x_a)}] $places]
        }
    }
    set y_strap [expr {[lindex $ring 3] + 0.6}]
    foreach span [lsort -real -index 0 $spans] {
        foreach {x y_top} [lindex $span 1] {
            vwire m1 $x [expr {$y_top - 0.5}] [expr {$y_strap + 0.2}]
            via1 $x $y_strap
        }
        hwire m2 [lindex $span 1 0] [lindex $span 1 2] $y_strap
        set y_strap [expr {$y_strap + 0.6}]
    }

    set exits {}
    set rail  {}
    foreach {net x} $bottoms {
        if {$net eq $bottom_rail} {
            via1 $x [expr {$y + 0.6}]
            lappend rail $x
        } elseif {[dict exists $exits $net] && abs($x - [dict get $exits $net]) < 1.5 * $::res_pitch} {
            rect m1 [dict get $exits $net] [expr {$y + 0.3}] $x [expr {$y + 1.9}]
            dict unset exits $net
        } else {
            dict set exits $net $x
        }
    }
    dict create ring $ring lower $exits rail $rail
}

# A filter band: res_high_po_0p35 units lying down, stacked upwards from
# the first unit's centre line at y, with their left heads starting at x,
# in a p-tap ring (nfet) or in an n-well inside an n-tap ring (pfet). The
# n-tap ring stands 0.4 um further out, because N+ diffusion must keep
# 0.525 um from the resistor's rpm layer.
# A dummy at each end is tied to the ring. Neighbouring heads of one net
# join in metal1; the others are the exits, as {net {x y}} for the centre
# of the head.
set band_pitch 0.83

proc res_band {prefix order x y length {type nfet}} {
    set span   [expr {2 * $::head + $length - 0.16}]
    set count  [llength $order]
    set y_last [expr {$y + ($count - 1) * $::band_pitch}]
    set clear  [expr {$type eq "pfet" ? 0.4 : 0.0}]
    set ring [list [expr {$x - 0.565 - $clear}] [expr {$y - 0.74 - $clear}] \
        [expr {$x + $span + 0.565 + $clear}] [expr {$y_last + 0.74 + $clear}]]
    set heads [list [expr {$x + $::head / 2.0}] [expr {$x + $span - $::head / 2.0}]]

    set placed {}
    set index 0
    foreach unit $order {
        set y_unit [expr {$y + $index * $::band_pitch}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            l $length guard 0]
        place ${prefix}$index $cell [expr {$x + $span / 2.0}] $y_unit 90
        if {$unit eq "dummy"} {
            rect m1 [lindex $ring 0] [expr {$y_unit - 0.125}] [lindex $heads 0] [expr {$y_unit + 0.125}]
            rect m1 [lindex $heads 1] [expr {$y_unit - 0.125}] [lindex $ring 2] [expr {$y_unit + 0.125}]
        } else {
            lappend placed $::res_nets($unit) $y_unit
        }
        incr index
    }
    tap_ring $type {*}$ring

    set exits {}
    foreach side {0 1} {
        set x_head [lindex $heads $side]
        set last_net ""
        set last_y   ""
        foreach {nets y_unit} $placed {
            set net [lindex $nets $side]
            if {$net eq $last_net} {
                rect m1 [expr {$x_head - 0.5}] [expr {$last_y - 0.125}] \
                    [expr {$x_head + 0.5}] [expr {$y_unit + 0.125}]
                dict unset exits $net
                set last_net ""
                continue
            }
            dict set exits $net [list $x_head $y_unit]
            set last_net $net
            set last_y   $y_unit
        }
    }
    dict create ring $ring exits $exits
}

# ---------------------------------------------------------------- floorplan

cellname rename (UNNAMED) balun_core
load balun_core
box values 0 0 0 0
set rows {}

# main column (tail, pair, RL), feedback column (feedback pair, followers,
# RF under CG), reference column (feedback tail, degeneration, X
# regulation, hold-off) and the switch column; above them the two filter
# bands under C2 of fb_amp, and M16 under the SRC capacitors at the top
set col_a   23.0
set col_b   63.85
set col_c  101.3
set col_s  123.0
set x_m16   32.84
set x_c2_fb  78.6
set x_c1_rep 104.5

set y_lower      8.5
set y_cascode   23.0
set y_pair      39.0
set y_rl        49.85
set y_rf        43.0
set y_fb_pair    8.5
set y_follow    28.3
set y_fb_tail_1  7.3
set y_fb_tail_2 15.87
set y_r5        22.5
set y_follow_x  39.3
set y_sinks     49.8
set y_mirror    60.6
set y_holdoff   66.0
set y_cg        56.3
set y_r8        71.74
set y_r4        90.79
set y_c2_fb     88.3
set y_c1_rep   110.0
set y_m16      114.37

set x_sinks     [expr {$col_c - 4.0}]
set x_pair_x    [expr {$col_c + 5.0}]
set x_mirror    [expr {$col_c - 4.0}]
set x_md        [expr {$col_c + 1.4}]
set x_mk        [expr {$col_c + 4.0}]
set x_holdoff   [expr {$col_c + 5.0}]
set x_band       4.0

# metal2 runs between the columns
set y_rail        1.0
set y_vbn_run     2.0
set y_rn_under   15.6
set y_vbpf_under 16.4
set y_rn_over    31.0
set y_rd_run     40.6
set y_x_run      41.4
set y_vss_r5     30.0
set y_vss_rf     50.0
set y_vss_rl     56.85
set y_fol_run    67.9
set y_rp_run     68.6
set y_vbp_run    69.3
set y_vbpf_run   70.6

# port ends and metal3 tracks
set x_spine_left    1.0
set x_port          2.2
set x_spine_ab     44.3
set x_rn_channel   45.7
set x_src          46.5
set x_rd_channel   47.3
set x_vdd_join     48.3
set x_fs           [expr {$col_b - 5.9}]
set x_fol_track    86.9
set x_vbpf_shield  87.7
set x_vbpf_track   88.5
set x_vbp_track    89.3
set x_rp_track     90.1
set x_spine_bc     91.5
set x_x_track      92.9
set x_g_track      93.7
set x_xr_sinks     [expr {$col_c - 4.0}]
set x_xs           [expr {$col_c - 0.5}]
set x_da           [expr {$col_c + 0.4}]
set x_xr_pair      [expr {$col_c + 4.4}]
set x_pt_track     [expr {$col_c + 9.9}]
set x_vbn_track    [expr {$col_c + 10.8}]
set x_vdd_track    [expr {$col_c + 11.6}]
set x_spine_right  [expr {$col_c + 13.0}]
set x_vbpf_exit   116.0
set x_vbp_exit    116.8
set x_fol_exit    117.6
set x_rp_exit     118.4
set x_switch      121.9

# ---------------------------------------------------------------- main tail

# M4 with the four M9 fingers in the middle; M3 in two islands with M8
# between them on a diffusion of its own, because its nets differ
set tail [concat dummy:VSS [lrepeat 12 pair.M4] [lrepeat 4 rep.M9] [lrepeat 12 pair.M4] dummy:VSS]
row tail_lower nfet $col_a $y_lower $tail
strap tail_lower VSS  [expr {$y_lower - 2.5}] $x_spine_left
strap tail_lower TAIL [expr {$y_lower + 2.5}]
strap tail_lower RT   $y_lower
set x_vbn_riser [expr {$col_a + 11.5}]
set y_vbn [gate_strap tail_lower VBN top $x_port $x_vbn_riser]
via2 $x_spine_left [expr {$y_lower - 2.5}]

set cascode [concat dummy:TAIL [lrepeat 12 pair.M3] [lrepeat 4 rep.M8] [lrepeat 12 pair.M3] dummy:TAIL]
row tail_cascode nfet $col_a $y_cascode $cascode
strap tail_cascode TAIL [expr {$y_cascode - 3.0}]
strap tail_cascode RT   [expr {$y_cascode - 1.5}]
strap tail_cascode RN   [expr {$y_cascode + 1.5}]
strap tail_cascode SRC  [expr {$y_cascode + 3.0}] $x_src
set y_vbc [gate_strap tail_cascode VBC top $x_port]
ring_to_spine tail_cascode left $y_cascode $x_spine_left

foreach dx {-9.0 -4.5 4.5 9.0} {
    riser [expr {$col_a + $dx}] [expr {$y_lower + 2.5}] [expr {$y_cascode - 3.0}]
}
riser $col_a $y_lower [expr {$y_cascode - 1.5}]

# ---------------------------------------------------------------- main pair and replica

# Two dummy fingers at each end sit on diffusions of their own with gates on
# VSS, so LVS drops them; on the pair's diffusion they would be devices that
# the schematic lacks. M7 has a diffusion of its own between the halves.
set replica [lrepeat $replica_fingers rep.M7]
set pair [concat dummy:VSS dummy:VSS $pair_half $replica [lreverse $pair_half] dummy:VSS dummy:VSS]
row pair nfet $col_a $y_pair $pair
set y_outn [expr {$y_pair + 2.0}]
set y_outp [expr {$y_pair + 1.0}]
set y_src  [expr {$y_pair - 1.0}]
set y_rn   [expr {$y_pair - 2.0}]
strap pair OUTN $y_outn
strap pair OUTP $y_outp
strap pair RD   $y_pair $x_rd_channel
strap pair SRC  $y_src
strap pair RN   $y_rn
set y_in  [gate_strap pair IN top $x_port]
set y_fbi [gate_strap pair FBI bottom $x_port]
ring_to_spine pair left $y_pair $x_spine_left

foreach dx {-3.95 3.95} {
    riser [expr {$col_a + $dx}] [expr {$y_cascode + 3.0}] $y_src
}

# VDAC leaves M7's gates upwards in metal1, over the IN strap
set y_vdac [expr {[ring_y pair top] + 0.7}]
set x_vdac [tcl::mathfunc::min {*}[gates_of pair VDAC]]
vwire m1 $x_vdac [pad_y pair VDAC top] [expr {$y_vdac + 0.16}] 0.23
via1 $x_vdac $y_vdac
hwire m2 $x_port $x_vdac $y_vdac 0.32

# ---------------------------------------------------------------- RL

# units of each load interleaved A B B A, the two outputs over the pair's centre
set rl [res_array xrl {dummy pair.R1B pair.R2B pair.R2A pair.R1A dummy} \
    [expr {$col_a - 1.5 * $res_pitch}] $y_rl 4.87 VDD]
set y_rl_exit [expr {$y_rl + 1.6}]
foreach {net y} [list OUTN $y_outn OUTP $y_outp] {
    set x [dict get $rl lower $net]
    via1 $x $y_rl_exit
    riser $x $y_rl_exit $y
}
set rl_ring [dict get $rl ring]
via1 [lindex $rl_ring 0] $y_vss_rl
hwire m2 $x_spine_left [lindex $rl_ring 0] $y_vss_rl
via2 $x_spine_left $y_vss_rl

# ---------------------------------------------------------------- feedback pair

# ABBA ABBA of two-finger units, A = M3 (FS, FBO), B = M4 (RP, FBB)
set unit {fb.M3 fb.M3 fb.M4 fb.M4 fb.M4 fb.M4 fb.M3 fb.M3}
row fb_pair nfet $col_b $y_fb_pair [concat dummy:FT $unit $unit dummy:FT]
strap fb_pair FT  $y_fb_pair
strap fb_pair FBO [expr {$y_fb_pair + 2.5}]
strap fb_pair FBB [expr {$y_fb_pair - 2.5}]
set y_fs_gates [gate_strap fb_pair FS top $x_fs]
set y_rp_gates [gate_strap fb_pair RP bottom $x_rp_track]
via2 $x_rp_track $y_rp_gates
ring_to_spine fb_pair left [expr {$y_fb_pair - 4.0}] $x_spine_ab

# ---------------------------------------------------------------- followers

# M2 and M11 in wells of their own tied to their sources, on either side of
# the VDD well. There M1 and M10 (three times M1) are mirrored about the two
# MPT units of the X amplifier.
set x_follow_src [expr {$col_b - 13.41}]
set x_follow_rep [expr {$col_b + 16.57}]
set y_fs  [expr {$y_follow + 3.0}]
set y_fol [expr {$y_follow - 3.0}]
set y_pt  [expr {$y_follow + 6.0}]

set sources [list rep.M10 rep.M10 fb.M1 fb.M1 rep.M10 rep.M10 rep.M10 rep.M10]
row follow_src pfet $x_follow_src $y_follow {dummy:FS fb.M2 fb.M2 fb.M2 fb.M2 dummy:FS} FS
row follow_vdd pfet $col_b $y_follow \
    [concat dummy:VDD $sources fb.MPT fb.MPT [lreverse $sources] dummy:VDD] VDD
row follow_rep pfet $x_follow_rep $y_follow \
    [concat dummy:FOLLOWER [lrepeat 12 rep.M11] dummy:FOLLOWER] FOLLOWER

strap follow_src FS  $y_fs
strap follow_vdd FS  $y_fs [lindex [stripes_of follow_src FS] 0]
strap follow_vdd FOLLOWER $y_fol
strap follow_rep FOLLOWER $y_fol [lindex [stripes_of follow_vdd FOLLOWER] 0] $x_fol_track
via2 $x_fol_track $y_fol
strap follow_vdd VDD $y_follow
strap follow_vdd PT  $y_pt $x_pt_track
strap follow_src VSS $y_follow $x_spine_ab
strap follow_rep VSS $y_follow $x_spine_bc
via2 $x_spine_ab $y_follow
via2 $x_spine_bc $y_follow
set y_vbp [gate_strap follow_vdd VBP top $x_vbp_track]
via2 $x_vbp_track $y_vbp

riser $x_fs $y_fs_gates $y_fs

# VBPF leaves M1's gates downwards, under the RN strap of M11
set y_vbpf_gates [gate_strap follow_vdd VBPF bottom]
set x_vbpf_drop [lindex [gates_of follow_vdd VBPF] 1]
riser $x_vbpf_drop $y_vbpf_under $y_vbpf_gates
hwire m2 $x_vbpf_drop $x_vbpf_track $y_vbpf_under
via2 $x_vbpf_track $y_vbpf_under

# SRC to the SRC follower's gates
set y_src_gates [gate_strap follow_src SRC bottom $x_src]
riser $x_src $y_src_gates [expr {$y_cascode + 3.0}]

# RN from M8 up to M7, and under the followers to M11's gates
set x_rn_main [expr {$col_a - 0.5}]
riser $x_rn_main [expr {$y_cascode + 1.5}] $y_rn
via2 $x_rn_main $y_rn_over
hwire m2 $x_rn_main $x_rn_channel $y_rn_over
riser $x_rn_channel $y_rn_under $y_rn_over
hwire m2 $x_rn_channel $x_follow_rep $y_rn_under
set y_rn_gates [gate_strap follow_rep RN bottom]
riser $x_follow_rep $y_rn_under $y_rn_gates

# ---------------------------------------------------------------- RF

# The two units of each resistor are mirrored about the centre, and R6 (the
# tail reference) sits between R1 and R2. RD leaves towards M7, X towards
# the reference column, and FBB and FBO go down to the feedback pair.
set rf [res_array xrf {dummy rep.R3B fb.R1A fb.R6A fb.R2B fb.R2A fb.R6B fb.R1B rep.R3A dummy} \
    [expr {$col_b - 4.5 * $res_pitch}] $y_rf 16.12 VDD]
set y_rf_exit [expr {$y_rf + 1.6}]

foreach {net y} [list FBB [expr {$y_fb_pair - 2.5}] FBO [expr {$y_fb_pair + 2.5}]] {
    set x [dict get $rf lower $net]
    via1 $x $y_rf_exit
    riser $x $y $y_rf_exit
}

set x_rd [dict get $rf lower RD]
via1 $x_rd $y_rf_exit
riser $x_rd $y_rd_run $y_rf_exit
hwire m2 $x_rd_channel $x_rd $y_rd_run
riser $x_rd_channel $y_pair $y_rd_run

set x_x [dict get $rf lower X]
via1 $x_x $y_rf_exit
riser $x_x $y_x_run $y_rf_exit
hwire m2 $x_x $x_x_track $y_x_run

set rf_ring [dict get $rf ring]
via1 [lindex $rf_ring 2] $y_vss_rf
hwire m2 [lindex $rf_ring 2] $x_spine_bc $y_vss_rf

# ---------------------------------------------------------------- VDD

# rails along the lower heads of RF and of RL, fed from the follower sources
set y_vdd    [expr {$y_rf + 0.6}]
set y_vdd_rl [expr {$y_rl + 0.6}]
hwire m2 $x_vdd_join $x_vdd_track $y_vdd
hwire m2 [tcl::mathfunc::min {*}[dict get $rl rail]] $x_vdd_join $y_vdd_rl
riser $x_vdd_join $y_vdd $y_vdd_rl
riser [lindex [stripes_of follow_vdd VDD] 3] $y_follow $y_vdd

# ---------------------------------------------------------------- feedback tail

# Two rows of A B | R R | B A, the second mirrored, so that MR, M5A and M5B
# share one centroid
row fb_tail_1 nfet $col_c $y_fb_tail_1 {fb.M5A fb.M5B fb.MR fb.MR fb.M5B fb.M5A}
row fb_tail_2 nfet $col_c $y_fb_tail_2 {fb.M5B fb.M5A fb.MR fb.MR fb.M5A fb.M5B}

set x_s5a [expr {$col_c - $res_pitch}]
set x_sr  $col_c
set x_s5b [expr {$col_c + $res_pitch}]
foreach name {fb_tail_1 fb_tail_2} y [list $y_fb_tail_1 $y_fb_tail_2] {
    strap $name S5A [expr {$y + 2.4}] $x_s5a
    strap $name S5B [expr {$y - 2.4}] $x_s5b
    strap $name SR  [expr {$y - 1.2}]
    strap $name X   $y $x_x_track
    set y_g($name) [gate_strap $name G top $x_g_track]
    ring_to_spine $name left [expr {$y - 3.2}] $x_spine_bc
}
strap fb_tail_1 FT [expr {$y_fb_tail_1 + 1.2}] [lindex [stripes_of fb_pair FT] end]
strap fb_tail_2 FT [expr {$y_fb_tail_2 + 1.2}]
foreach x [stripes_of fb_tail_2 FT] {
    riser $x [expr {$y_fb_tail_1 + 1.2}] [expr {$y_fb_tail_2 + 1.2}]
}
riser $x_s5a [expr {$y_fb_tail_1 + 2.4}] [expr {$y_fb_tail_2 + 2.4}]
riser $x_s5b [expr {$y_fb_tail_1 - 2.4}] [expr {$y_fb_tail_2 - 2.4}]
riser $x_sr  [expr {$y_fb_tail_1 - 1.2}] [expr {$y_fb_tail_2 - 1.2}]

# ---------------------------------------------------------------- degeneration

# R5A, R7 and R5B with VSS on their upper heads
set r5 [res_array xr5 {dummy fb.R5A fb.R7 fb.R5B dummy} \
    [expr {$col_c - 2 * $res_pitch}] $y_r5 7.54 "" VSS]
set y_r5_exit [expr {$y_r5 + 1.6}]
foreach {net y} [list S5A [expr {$y_fb_tail_2 + 2.4}] SR [expr {$y_fb_tail_2 - 1.2}] \
                      S5B [expr {$y_fb_tail_2 - 2.4}]] {
    set x [dict get $r5 lower $net]
    via1 $x $y_r5_exit
    riser $x $y $y_r5_exit
}
set r5_ring [dict get $r5 ring]
via1 [lindex $r5_ring 2] $y_vss_r5
hwire m2 [lindex $r5_ring 2] $x_spine_right $y_vss_r5
via2 $x_spine_right $y_vss_r5

# ---------------------------------------------------------------- X regulation

# MFX between MFH and MFL, MSX about MSR, MPA about MPB. MPA and MPB are
# drawn as four 7.5 um fingers each so that the pair's ends fall on PT,
# whose dummies then share its diffusion; the pair's well is tied to PT.
row follow_x nfet $col_c $y_follow_x {fb.MFH fb.MFX fb.MFX fb.MFL}
strap follow_x XR  [expr {$y_follow_x + 1.5}]
strap follow_x VDD [expr {$y_follow_x - 1.5}] $x_vdd_track
strap follow_x XS  $y_follow_x $x_xs
set y_x_gates [gate_strap follow_x X bottom $x_x_track]
set y_vref    [gate_strap follow_x VREFH top [expr {$col_c - 6.5}]]
gate_strap follow_x VREFL top [expr {$col_c + 7.0}]
ring_to_spine follow_x left $y_follow_x $x_spine_bc

row sinks_x nfet $x_sinks $y_sinks {fb.MSX fb.MSR fb.MSR fb.MSX}
strap sinks_x XS  [expr {$y_sinks + 3.0}] $x_xs
strap sinks_x XR  [expr {$y_sinks - 3.5}]
strap sinks_x VSS $y_sinks $x_spine_bc
via1 [ring_x sinks_x left] $y_sinks
via2 $x_spine_bc $y_sinks
set y_vbn_sinks [gate_strap sinks_x VBN top $x_vbn_track]

row pair_x pfet $x_pair_x $y_sinks \
    {dummy:PT fb.MPA fb.MPA fb.MPB fb.MPB fb.MPB fb.MPB fb.MPA fb.MPA dummy:PT} PT
strap pair_x PT [expr {$y_sinks + 2.5}] $x_pt_track
strap pair_x DA $y_sinks $x_da
strap pair_x G  [expr {$y_sinks - 2.3}] $x_g_track
set y_xs_gates [gate_strap pair_x XS bottom $x_xs]
set y_xr_gates [gate_strap pair_x XR top]

riser $x_pt_track $y_pt [expr {$y_sinks + 2.5}]
riser $x_xs       $y_follow_x $y_xs_gates
riser $x_xs       $y_xs_gates [expr {$y_sinks + 3.0}]
riser $x_xr_sinks [expr {$y_follow_x + 1.5}] [expr {$y_sinks - 3.5}]
riser $x_xr_pair  [expr {$y_follow_x + 1.5}] $y_xr_gates

# ---------------------------------------------------------------- mirror and hold-off

row mirror_x   nfet $x_mirror  $y_mirror  {fb.MNA fb.MNB}
row holdoff_md nfet $x_md      $y_mirror  {fb.MD}
row holdoff_mk nfet $x_mk      $y_mirror  {fb.MK}
row holdoff_p  pfet $x_holdoff $y_holdoff {fb.MKP1 fb.MKP2} VDD

set x_md_drain [lindex [stripes_of holdoff_md G] 0]
strap mirror_x DA  [expr {$y_mirror - 1.0}] $x_da
strap mirror_x G   $y_mirror $x_g_track $x_md_drain
strap mirror_x VSS [expr {$y_mirror + 1.0}] $x_spine_bc
via1 $x_md_drain $y_mirror
via1 [ring_x mirror_x left] [expr {$y_mirror + 1.0}]
via2 $x_spine_bc [expr {$y_mirror + 1.0}]
riser $x_da $y_sinks [expr {$y_mirror - 1.0}]

set x_k [lindex [stripes_of holdoff_p K] 0]
set y_k [gate_strap holdoff_md K top $x_k]
strap holdoff_mk K $y_k
via1 $x_k $y_holdoff
riser $x_k $y_k $y_holdoff
set y_vbn_mk [gate_strap holdoff_mk VBN top $x_vbn_track]
rect m1 [ring_x holdoff_md right] [expr {$y_mirror - 0.95}] [ring_x holdoff_mk left] [expr {$y_mirror - 0.65}]
ring_to_spine holdoff_mk right [expr {$y_mirror - 2.1}] $x_spine_right
set y_holdoff_gates [gate_strap holdoff_p VSS bottom $x_spine_right]
via2 $x_spine_right $y_holdoff_gates
ring_to_spine holdoff_p right $y_holdoff $x_vdd_track

# ---------------------------------------------------------------- G, X, VBN and VDD tracks

riser $x_g_track $y_g(fb_tail_1) $y_g(fb_tail_2)
riser $x_g_track $y_g(fb_tail_2) [expr {$y_sinks - 2.3}]
riser $x_g_track [expr {$y_sinks - 2.3}] $y_mirror

riser $x_x_track $y_fb_tail_1 $y_fb_tail_2
riser $x_x_track $y_fb_tail_2 $y_x_gates
riser $x_x_track $y_x_gates $y_x_run

riser $x_vbn_riser $y_vbn_run $y_vbn
hwire m2 $x_vbn_riser $x_vbn_track $y_vbn_run
riser $x_vbn_track $y_vbn_run $y_vbn_sinks
riser $x_vbn_track $y_vbn_sinks $y_vbn_mk

riser $x_vdd_track [expr {$y_follow_x - 1.5}] $y_vdd
riser $x_vdd_track $y_vdd $y_holdoff

# ---------------------------------------------------------------- CG

# The MIM capacitor sits over the RF array, whose nets need no metal3 there,
# 1.34 um clear of the exits' metal3 (capm.11). It is turned so that its
# bottom-plate contact faces away from G; the top plate leaves in metal4 to
# the G track and the bottom plate joins the VDD rail through a metal3 tab.
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
place xcg $cell $col_b $y_cg 180

set x_tab [lindex [dict get $rf rail] 0]
via2 $x_tab $y_vdd
vwire m3 $x_tab $y_vdd [expr {$y_cg - 9.5}]

hwire m4 [expr {$col_b + 9.0}] $x_g_track $y_mirror 0.6
via3 $x_g_track $y_mirror

# ---------------------------------------------------------------- filter bands

# R8 lies in an n-well tied to VDD so that its capacitance returns to the
# supply, as VBPF must. The four exits run in metal2 along their own units,
# leftwards to tracks over the switch column.
set r8_band [res_band xr8 [concat dummy $r8_order dummy] $x_band $y_r8 $filter_length pfet]
set r4_band [res_band xr4 [concat dummy $r4_order dummy] $x_band $y_r4 $filter_length]
foreach {net x_exit band} [list VBPF $x_vbpf_exit $r8_band VBP $x_vbp_exit $r8_band \
                                FOLLOWER $x_fol_exit $r4_band RP $x_rp_exit $r4_band] {
    lassign [dict get $band exits $net] x y
    via1 $x $y
    hwire m2 $x_exit $x $y 0.32
    via2 $x_exit $y
    set y_exit($net) $y
}

set y_r8_tie [expr {$y_r8 + 9.5 * $band_pitch}]
set x_r8_ring [lindex [dict get $r8_band ring] 2]
via1 $x_r8_ring $y_r8_tie
hwire m2 $x_vdd_track $x_r8_ring $y_r8_tie
via2 $x_vdd_track $y_r8_tie

set y_r4_tie [expr {$y_r4 + 5.0}]
set x_r4_ring [lindex [dict get $r4_band ring] 0]
via1 $x_r4_ring $y_r4_tie
hwire m2 $x_spine_left $x_r4_ring $y_r4_tie
via2 $x_spine_left $y_r4_tie

# runs from the feedback column
foreach {net x_track x_exit y_run} [list \
        FOLLOWER $x_fol_track  $x_fol_exit  $y_fol_run \
        VBP      $x_vbp_track  $x_vbp_exit  $y_vbp_run \
        RP       $x_rp_track   $x_rp_exit   $y_rp_run \
        VBPF     $x_vbpf_track $x_vbpf_exit $y_vbpf_run] {
    via2 $x_track $y_run
    hwire m2 $x_track $x_exit $y_run
    via2 $x_exit $y_run
}
vwire m3 $x_fol_track  $y_fol          $y_fol_run
vwire m3 $x_vbp_track  $y_vbp          $y_vbp_run
vwire m3 $x_rp_track   $y_rp_gates     $y_rp_run
vwire m3 $x_vbpf_track $y_vbpf_under   $y_vbpf_run

# VBPF runs between a VDD shield and VBP, carried down for the purpose,
# because its coupling to FOLLOWER, RP or VSS returns the supply to FS.
vwire m3 $x_vbpf_shield [expr {$y_vbpf_under - 0.2}] $y_vbpf_run
via2 $x_vbpf_shield $y_vdd
vwire m3 $x_vbp_track [expr {$y_vbpf_under - 0.2}] $y_vbp

# ---------------------------------------------------------------- M16

# M16's RP strap runs under C2 of fb_amp to the RP exit track.
row m16 nfet $x_m16 $y_m16 [lrepeat 6 rep.M16]
strap m16 VSS $y_m16
ring_to_spine m16 left [expr {$y_m16 + 5.0}] $x_spine_left
set y_rp_m16 [gate_strap m16 RP bottom $x_rp_exit]
via2 $x_rp_exit $y_rp_m16
vwire m3 $x_rp_exit $y_exit(RP) $y_rp_m16

# ---------------------------------------------------------------- MIM capacitors

# C1 is turned so that both bottom-plate contacts of the SRC capacitors face
# outwards. Their bottom plates are joined over their whole height, because
# two plates 0.94 um apart fail capm.2b.
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
set x_c1 [expr {$x_m16 - 13.9}]
set x_c2 [expr {$x_m16 + 13.9}]
place xc1 $cell $x_c1 $y_m16 180
place xc2 $cell $x_c2 $y_m16
rect m3 [expr {$x_c1 + 13.2}] [expr {$y_m16 - 12.7}] [expr {$x_c2 - 13.2}] [expr {$y_m16 + 12.7}]
hwire m4 [expr {$x_c1 + 12.5}] [expr {$x_c2 - 12.5}] $y_m16 2.0
hwire m3 $x_spine_left [expr {$x_c1 - 13.0}] $y_m16 1.0

set y_src_top [expr {$y_m16 - 14.3}]
vwire m3 $x_src [expr {$y_cascode + 3.0}] $y_src_top
via3 $x_src $y_src_top
vwire m4 $x_src $y_src_top [expr {$y_m16 - 11.5}] 0.6

# C2 of fb_amp over both bands, between the SRC capacitors and the feedback
# tracks. Its top plate drops in metal4 onto the end of the VBPF track, and
# its bottom plate joins the VDD track in metal3.
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 32 l 32]
place xc2_fb $cell $x_c2_fb $y_c2_fb
via3 $x_vbpf_track $y_vbpf_run
vwire m4 $x_vbpf_track $y_vbpf_run [expr {$y_c2_fb - 15.0}]
hwire m3 [expr {$x_c2_fb + 16.5}] $x_vdd_track $y_c2_fb 1.0

# C1 of fb_replica at the top right, fed from M16's RP strap
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
place xc1_rep $cell $x_c1_rep $y_c1_rep
set x_rp_drop [expr {$x_c1_rep - 7.5}]
via2 $x_rp_drop $y_rp_m16
via3 $x_rp_drop $y_rp_m16
square m3 $x_rp_drop $y_rp_m16 0.5
vwire m4 $x_rp_drop $y_rp_m16 $y_c1_rep 0.6
hwire m4 $x_rp_drop [expr {$x_c1_rep - 4.5}] $y_c1_rep 0.6
hwire m3 [expr {$x_c1_rep + 5.5}] $x_vdd_track $y_c1_rep 1.0

# ---------------------------------------------------------------- switch column

# kit inverters between two tap cells
set y_inv 63.4
set x_inv 122.5
set x $x_inv
foreach {name cell} {tap_left tapvpwrvgnd_1 x2 inv_1 x1_fb inv_1 x1_rep inv_1
                     tap_right tapvpwrvgnd_1} {
    place $name sky130_fd_sc_hd__$cell $x $y_inv
    if {$cell eq "inv_1"} {
        set pin_a($name) [list [expr {$x + 0.485}] [expr {$y_inv + 1.195}]]
        set pin_y($name) [list [expr {$x + 0.935}] [expr {$y_inv + 1.75}]]
        foreach point [list $pin_a($name) $pin_y($name)] {
            square viali {*}$point 0.17
            via1 {*}$point
        }
        set x [expr {$x + 1.38}]
    } else {
        set x [expr {$x + 0.46}]
    }
}

# rails to VSS and VDD
set x_tap [expr {$x_inv + 0.23}]
via1 $x_tap $y_inv
hwire m2 $x_spine_right $x_tap $y_inv
via2 $x_spine_right $y_inv
via1 $x_tap [expr {$y_inv + 2.72}]
hwire m2 $x_vdd_track $x_tap [expr {$y_inv + 2.72}]
via2 $x_vdd_track [expr {$y_inv + 2.72}]

# CAL_DONE from the right edge
lassign $pin_a(x1_fb) x_cal y_cal
hwire m2 $x_cal [expr {$x + 0.9}] $y_cal 0.32
set x_edge [expr {$x + 0.9}]

# SWITCH in from the left, outputs down in metal3
lassign $pin_a(x2) x_a y_a
hwire m2 $x_switch $x_a $y_a 0.32
via2 $x_switch $y_a
foreach name {x2 x1_fb x1_rep} {
    lassign $pin_y($name) x_y y_y
    via2 $x_y $y_y
    set x_out($name) $x_y
}
set x_switch_n $x_out(x2)
set x_fb_done  $x_out(x1_fb)
set x_rep_done $x_out(x1_rep)

# R8 bypass, with two narrow straps on its 1 um diffusion
set y_m7 [expr {$y_inv - 4.4}]
row m7_fb nfet $col_s $y_m7 {fb.M7}
foreach {net y x_to} [list VBPF [expr {$y_m7 - 0.25}] $x_vbpf_exit \
                          VBP  [expr {$y_m7 + 0.25}] $x_vbp_exit] {
    set x_stripe [stripes_of m7_fb $net]
    via1 $x_stripe $y
    hwire m2 $x_to $x_stripe $y 0.32
    via2 $x_to $y
    vwire m3 $x_to $y $y_exit($net)
}
set y_fb_done [gate_strap m7_fb FB_DONE_N top $x_fb_done]
via2 $x_fb_done $y_fb_done
vwire m3 $x_fb_done $y_fb_done [lindex $pin_y(x1_fb) 1]
ring_to_spine m7_fb left [expr {$y_m7 - 1.1}] $x_spine_right

# R4 bypass and its dummy
set y_m12 [expr {$y_m7 - 7.0}]
row m12 pfet [expr {$col_s - 1.5}] $y_m12 {rep.M12 rep.M12 rep.M12 rep.M12 rep.M13} VDD
strap m12 RP       [expr {$y_m12 - 1.5}] $x_rp_exit
strap m12 FOLLOWER [expr {$y_m12 + 1.5}] $x_fol_exit
via2 $x_rp_exit  [expr {$y_m12 - 1.5}]
via2 $x_fol_exit [expr {$y_m12 + 1.5}]
vwire m3 $x_rp_exit  [expr {$y_m12 - 1.5}] $y_exit(RP)
vwire m3 $x_fol_exit [expr {$y_m12 + 1.5}] $y_exit(FOLLOWER)
foreach side {top bottom} {
    via2 $x_switch [gate_strap m12 SWITCH $side $x_switch]
}
set y_switch_n [gate_strap m12 SWITCH_N top $x_switch_n]
via2 $x_switch_n $y_switch_n
vwire m3 $x_switch_n $y_switch_n [lindex $pin_y(x2) 1]
ring_to_spine m12 left $y_m12 $x_vdd_track

# switch gate delay
set y_m14 [expr {$y_m12 - 8.0}]
set y_m15 [expr {$y_m14 - 4.0}]
row m14 pfet $col_s $y_m14 {rep.M14} VDD
row m15 nfet $col_s $y_m15 {rep.M15}
foreach name {m14 m15} y [list $y_m14 $y_m15] {
    set x_stripe [stripes_of $name SWITCH]
    set y_switch [expr {$y - 0.05}]
    via1 $x_stripe $y_switch
    hwire m2 $x_switch $x_stripe $y_switch 0.32
    via2 $x_switch $y_switch
    set y_done($name) [gate_strap $name REP_DONE_N top $x_rep_done]
    via2 $x_rep_done $y_done($name)
}
vwire m3 $x_rep_done $y_done(m15) [lindex $pin_y(x1_rep) 1]
ring_to_spine m14 left [expr {$y_m14 + 0.7}] $x_vdd_track
ring_to_spine m15 left [expr {$y_m15 - 0.7}] $x_spine_right

# SWITCH load
row m17 pfet [expr {$col_s - 2.0}] $y_lower {rep.M17} VDD
set y_switch_m17 [gate_strap m17 SWITCH top $x_switch]
via2 $x_switch $y_switch_m17
vwire m3 $x_switch $y_switch_m17 $y_a
ring_to_spine m17 left $y_lower $x_vdd_track

# ---------------------------------------------------------------- VDD track

riser $x_vdd_track $y_lower [expr {$y_follow_x - 1.5}]
vwire m3 $x_vdd_track $y_holdoff $y_c1_rep

# ---------------------------------------------------------------- ground

# metal3 spines joined by a rail along the bottom edge
hwire m2 0.5 [expr {$x_spine_right + 0.5}] $y_rail 1.0
foreach {x y_top} [list $x_spine_left [expr {$y_m16 + 5.5}] $x_spine_ab $y_follow \
                        $x_spine_bc [expr {$y_mirror + 1.0}] $x_spine_right $y_holdoff] {
    vwire m3 $x 0.5 [expr {$y_top + 0.5}] 1.0
    foreach dx {-0.25 0.25} {
        via2 [expr {$x + $dx}] $y_rail
    }
}

# ---------------------------------------------------------------- ports and labels

set x_pin [expr {$x_port + 0.2}]
pin VDD      m2 [expr {$x_vdd_track - 1.0}] $y_vdd
pin VSS      m2 40.0 $y_rail
pin IN       m2 $x_pin $y_in
pin FBI      m2 $x_pin $y_fbi
pin FBO      m3 [dict get $rf lower FBO] 16.0
pin OUTP     m3 [dict get $rl lower OUTP] [expr {$y_outp + 1.5}]
pin OUTN     m3 [dict get $rl lower OUTN] [expr {$y_outp + 1.5}]
pin VDAC     m2 $x_pin $y_vdac
pin VREFH    m2 [expr {$col_c - 6.3}] $y_vref
pin VREFL    m2 [expr {$col_c + 6.8}] $y_vref
pin VBN      m2 $x_pin $y_vbn
pin VBC      m2 $x_pin $y_vbc
pin VBP      m2 $col_b $y_vbp
pin CAL_DONE m2 [expr {$x_edge - 0.2}] $y_cal

# Inner nets carry the names that benches probe once the core is extracted
# (xcore.xfb.fs becomes xcore.xfb_fs). Under a layout fault the extraction
# keeps these label texts; a label with a slash is taken for a hierarchical
# name and dropped.
pin SRC           m3 [expr {$col_a - 3.95}] 30.0
pin xpair_TAIL    m3 [expr {$col_a - 9.0}] 16.0
pin RP            m3 $x_rp_track 16.0
pin xrep_RN       m3 $x_rn_channel 20.0
pin xrep_RD       m3 $x_rd 42.0
pin xrep_RT       m3 $col_a 16.0
pin xrep_FOLLOWER m3 $x_fol_track 50.0
pin xfb_FS        m3 $x_fs 16.0
pin xfb_FT        m2 [lindex [stripes_of fb_pair FT] end] $y_fb_pair
pin xfb_FBB       m3 [dict get $rf lower FBB] 16.0
pin xfb_G         m3 $x_g_track 30.0
pin xfb_X         m3 $x_x_track 30.0
pin xfb_S5A       m3 $x_s5a 21.0
pin xfb_VBPF      m3 $x_vbpf_track 50.0

# ---------------------------------------------------------------- output

gds write build/layout/balun_core.gds
quit -noprompt
