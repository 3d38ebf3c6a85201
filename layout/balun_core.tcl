# ----------------------------------------------------------------------------
# balun_core.tcl  layout of the main pair and feedback amplifier
# ----------------------------------------------------------------------------
# Coordinates are in um in the frame of the top cell.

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

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
}

# ---------------------------------------------------------------- transistor rows

set pitch 0.79

# gate pad and tap ring centre beyond the diffusion edge, as the kit draws them
array set pad_offset  {nfet 0.275 pfet 0.32}
array set ring_offset {nfet 0.785 pfet 0.83}

proc stripe_x {cx nf i} {
    expr {$cx + ($i - $nf / 2.0) * $::pitch}
}

proc gate_x {cx nf j} {
    expr {$cx + ($j + 0.5 - $nf / 2.0) * $::pitch}
}

proc pad_y {type cy w side} {
    expr {$cy + $side * ($w / 2.0 + $::pad_offset($type))}
}

proc ring_half_width {nf} {
    expr {$nf / 2.0 * $::pitch + 0.57}
}

proc ring_half_height {type w} {
    expr {$w / 2.0 + $::ring_offset($type)}
}

proc place {name cell x y} {
    getcell $cell child 0 0 parent [um $x]um [um $y]um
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

proc mos {name type w nf cx cy} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.5 nf $nf guard 1]
    place $name $cell $cx $cy
    set dx [ring_half_width $nf]
    set dy [ring_half_height $type $w]
    ring_sides [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]
}

# Stripe and gate nets of a row of two-finger units (source, drain, source)
# with one dummy finger at each end tied to the source net.
proc unit_row {source drains gates} {
    set stripes [list $source $source]
    set fingers [list $source]
    foreach drain $drains gate $gates {
        lappend stripes $drain $source
        lappend fingers $gate $gate
    }
    lappend stripes $source
    lappend fingers $source
    list $stripes $fingers
}

# Wire the stripes of each net in straps to a metal2 strap at the height that
# straps gives, join neighbouring gates of one net in metal1 at both pad rows,
# and via the gates of each net in gate_sides to a strap over the top or
# bottom pad row. An end finger whose gate net is its outer stripe's net is a
# dummy and is tied to that stripe over the top pad row.
proc wire_row {type cx cy w nf stripes gates straps gate_sides} {
    dict for {net y} $straps {
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {[lindex $stripes $i] eq $net} {
                lappend xs [stripe_x $cx $nf $i]
                via1 [lindex $xs end] $y
            }
        }
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
    }

    foreach side {1 -1} {
        set y [pad_y $type $cy $w $side]
        set first 0
        for {set j 1} {$j <= $nf} {incr j} {
            if {$j == $nf || [lindex $gates $j] ne [lindex $gates $first]} {
                hwire m1 [expr {[gate_x $cx $nf $first] - 0.23}] \
                    [expr {[gate_x $cx $nf [expr {$j - 1}]] + 0.23}] $y 0.23
                set first $j
            }
        }
    }

    set top  [expr {$cy + $w / 2.0}]
    set ypad [pad_y $type $cy $w 1]
    foreach {j i} [list 0 0 [expr {$nf - 1}] $nf] {
        if {[lindex $gates $j] eq [lindex $stripes $i]} {
            set xs [stripe_x $cx $nf $i]
            set xg [gate_x $cx $nf $j]
            rect m1 [expr {$xs - 0.115}] [expr {$top - 0.05}] [expr {$xs + 0.115}] [expr {$ypad + 0.115}]
            rect m1 [expr {min($xs - 0.115, $xg - 0.23)}] [expr {$ypad - 0.115}] \
                [expr {max($xs + 0.115, $xg + 0.23)}] [expr {$ypad + 0.115}]
        }
    }

    # gate vias are 0.26 um tall to keep 0.14 um from the stripe ends
    dict for {net where} $gate_sides {
        set y [pad_y $type $cy $w [expr {$where eq "top" ? 1 : -1}]]
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] eq $net} {
                set x [gate_x $cx $nf $j]
                lappend xs $x
                foreach layer {m1 m2} {
                    rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                }
                square via1 $x $y 0.26
            }
        }
        hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.32
    }
}

# ---------------------------------------------------------------- resistors

# Every resistor is two series units of res_high_po_1p41. Unit A runs from the
# first net to the middle one, unit B from the last net to the middle one.
#   name      unit length (um)   nets
set resistor_table {
    pair.R1    4.87    {VDD   OUTNM  OUTN}
    pair.R2    4.87    {VDD   OUTPM  OUTP}
    fb.R1     16.12    {VDD   FBOM   FBO}
    fb.R2     16.12    {VDD   FBBM   FBB}
    fb.R3     16.12    {VDD   RDM    RD}
    fb.R4     16.12    {VDD   REFM4  REF1}
    fb.R5     16.12    {REF1  REFM5  REF2}
    fb.R6     16.12    {REF2  REFM6  REF3}
    fb.R7     16.12    {REF3  REFM7  REF4}
    fb.R8     16.12    {REF4  REFM8  VBF}
}
foreach {name length nets} $resistor_table {
    set res_length($name) $length
    set res_nets($name)   $nets
}

set head      2.16
set res_pitch 1.89

# lower and upper net of a unit (name:A or name:B)
proc unit_nets {unit} {
    lassign [split $unit :] name part
    set nets $::res_nets($name)
    if {$part eq "A"} {
        list [lindex $nets 0] [lindex $nets 1]
    } else {
        list [lindex $nets 2] [lindex $nets 1]
    }
}

# Unit whose lower contact head starts at y. The kit draws the body 0.16 um
# shorter than l. Returns the top of the upper head.
proc res_unit {name l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        l $l guard 0]
    set body [expr {$l - 0.16}]
    place $name $cell $x [expr {$y + $::head + $body / 2.0}]
    expr {$y + 2 * $::head + $body}
}

# heads leave the array over the ring's top and bottom, which have no metal1
proc tap_ring {x1 y1 x2 y2} {
    rect pwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    sky130::guard_ring_draw psc psd
    ring_sides $x1 $y1 $x2 $y2
}

# One array in its ring with every lower head at y_res and the dummies tied to
# the ring. Middle nodes join in metal1 between neighbours, else over metal2
# straps above the array, innermost lowest; upper heads are extended to their
# strap, so a unit of another length still connects. Lower heads of one net
# that are neighbours join in metal1 and VDD heads go to the VDD strap; the
# rest are returned as {net x ...}, with the ring.
proc res_array {prefix order x0 dummy_length} {
    set tops    {}
    set bottoms {}
    set x_last    [expr {$x0 + ([llength $order] - 1) * $::res_pitch}]
    set y_top_max [expr {$::y_res + 2 * $::head + $dummy_length - 0.16}]

    set index 0
    foreach unit $order {
        set x [expr {$x0 + $index * $::res_pitch}]
        if {$unit eq "dummy"} {
            res_unit ${prefix}$index $dummy_length $x $::y_res
            set side [expr {$index == 0 ? -1 : 1}]
            foreach y [list [expr {$::y_res + $::head / 2.0}] [expr {$y_top_max - $::head / 2.0}]] {
                rect m1 $x [expr {$y - 0.5}] [expr {$x + $side * 1.27}] [expr {$y + 0.5}]
            }
        } else {
            set y_top [res_unit ${prefix}$index $::res_length([lindex [split $unit :] 0]) $x $::y_res]
            lassign [unit_nets $unit] bottom top
            dict lappend tops $top $x $y_top
            lappend bottoms $bottom $x
        }
        incr index
    }

    set ring [list [expr {$x0 - 1.27}] [expr {$::y_res - 0.565}] \
        [expr {$x_last + 1.27}] [expr {$y_top_max + 0.565}]]
    tap_ring {*}$ring

    set spans {}
    dict for {net places} $tops {
        lassign $places x_a y_a x_b y_b
        if {abs($x_b - $x_a) < 1.5 * $::res_pitch} {
            set y [expr {min($y_a, $y_b)}]
            rect m1 $x_a [expr {$y - 1.5}] $x_b [expr {$y - 0.5}]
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
    foreach {net x} $bottoms {
        if {[dict exists $exits $net] && abs($x - [dict get $exits $net]) < 1.5 * $::res_pitch} {
            rect m1 [dict get $exits $net] [expr {$::y_res + 0.3}] $x [expr {$::y_res + 1.9}]
            dict unset exits $net
        } elseif {$net eq "VDD"} {
            via1 $x $::y_vdd_strap
            lappend ::vdd_heads $x
        } else {
            dict set exits $net $x
        }
    }
    list $exits $ring
}

# ---------------------------------------------------------------- floorplan

cellname rename (UNNAMED) balun_core
load balun_core
box values 0 0 0 0

# main column (tail, pair, RL) and feedback column (fb_amp, RF)
set col_main 19.0
set col_fb   50.0

set y_lower   9.0
set y_cascode 23.5
set y_pair    38.1
set y_fbtail  7.55
set y_fbpair  20.4
set y_follow  39.8
set y_res     52.565

set x_replica    26.275
set x_follow_src 40.54
set x_follow_rep 59.46

set y_vdd_strap [expr {$y_res + 0.6}]
set y_exit      [expr {$y_res + 1.6}]

set x_spine_left  1.0
set x_spine_mid   36.5
set x_spine_right 64.5
set x_port        2.2

# ---------------------------------------------------------------- main tail, lower row

# M4 with the two M9 replica units in the middle
set w_tail 10.42
set y_vss_lower  [expr {$y_lower - 2.5}]
set y_tail_lower [expr {$y_lower + 2.5}]

set drains [concat [lrepeat 6 TAIL] {RT RT} [lrepeat 6 TAIL]]
lassign [unit_row VSS $drains [lrepeat 14 VBN]] stripes gates
mos xtail_lower nfet $w_tail 30 $col_main $y_lower    ;# M4 24 and M9 4 fingers of 10.42 um, as drawn in the schematic
wire_row nfet $col_main $y_lower $w_tail 30 $stripes $gates \
    [dict create VSS $y_vss_lower TAIL $y_tail_lower RT $y_lower] [dict create VBN top]

# ---------------------------------------------------------------- main tail, cascode row

# M3 in two islands of six units with M8 between them on a diffusion of its
# own, because the replica's source and drain nets differ from the tail's
set half_side [ring_half_width 13]
set half_mid  [ring_half_width 4]
set x_left  [expr {$col_main - $half_mid - $half_side}]
set x_right [expr {$col_main + $half_mid + $half_side}]

set y_tail_cascode [expr {$y_cascode - 3.0}]
set y_src_cascode  [expr {$y_cascode + 3.0}]
set y_vbc          [pad_y nfet $y_cascode $w_tail 1]

mos xcascode_left nfet $w_tail 13 $x_left $y_cascode      ;# M3 12 of 24 fingers, dummy outside
wire_row nfet $x_left $y_cascode $w_tail 13 \
    [concat TAIL [lrepeat 6 TAIL SRC] TAIL] [concat TAIL [lrepeat 12 VBC]] \
    [dict create TAIL $y_tail_cascode SRC $y_src_cascode] [dict create VBC top]

mos xcascode_replica nfet $w_tail 4 $col_main $y_cascode  ;# M8 4 fingers, the lower row's unit
wire_row nfet $col_main $y_cascode $w_tail 4 {RT RN RT RN RT} [lrepeat 4 VBC] \
    [dict create RT $y_tail_cascode RN $y_src_cascode] [dict create VBC top]

mos xcascode_right nfet $w_tail 13 $x_right $y_cascode    ;# M3 12 of 24 fingers, dummy outside
wire_row nfet $x_right $y_cascode $w_tail 13 \
    [concat [lrepeat 6 TAIL SRC] TAIL TAIL] [concat [lrepeat 12 VBC] TAIL] \
    [dict create TAIL $y_tail_cascode SRC $y_src_cascode] [dict create VBC top]

# one VBC strap over the three islands
hwire m2 [gate_x $x_left 13 1] [gate_x $x_right 13 11] $y_vbc 0.32

# tail and replica tail between the rows
foreach x {10.0 14.0 24.0 28.0} {
    via2 $x $y_tail_lower
    via2 $x $y_tail_cascode
    vwire m3 $x $y_tail_lower $y_tail_cascode
}
via2 $col_main $y_lower
via2 $col_main $y_tail_cascode
vwire m3 $col_main $y_lower $y_tail_cascode

# ---------------------------------------------------------------- main pair and replica

# ABBA of two-finger units, A = M1 (IN, OUTN), B = M2 (FBI, OUTP)
set w_pair 8
set y_outn_pair [expr {$y_pair + 2.0}]
set y_outp_pair [expr {$y_pair - 2.0}]
set y_in  [pad_y nfet $y_pair $w_pair 1]
set y_fbi [pad_y nfet $y_pair $w_pair -1]

lassign [unit_row SRC {OUTN OUTP OUTP OUTN} {IN FBI FBI IN}] stripes gates
mos xpair nfet $w_pair 10 $col_main $y_pair    ;# M1 and M2 4 fingers of 8 um each, 7 um model bin with M7
wire_row nfet $col_main $y_pair $w_pair 10 $stripes $gates \
    [dict create SRC $y_pair OUTN $y_outn_pair OUTP $y_outp_pair] [dict create IN top FBI bottom]

# M7 beside the pair, one dummy finger on each side
set w_replica 10.67
set y_rd_replica [expr {$y_pair + 2.5}]
set y_rn_replica [expr {$y_pair - 2.5}]
set y_vdac [pad_y nfet $y_pair $w_replica 1]

mos xreplica nfet $w_replica 3 $x_replica $y_pair    ;# M7 one finger of 10.67 um, the pair's current density
wire_row nfet $x_replica $y_pair $w_replica 3 {RD RD RN RN} {RD VDAC RN} \
    [dict create RD $y_rd_replica RN $y_rn_replica] [dict create VDAC top]

# ---------------------------------------------------------------- feedback tail

# M5 with the four M6 diode fingers in the middle
set w_fbtail 7.5
set y_ft_tail  [expr {$y_fbtail + 2.0}]
set y_vbf_tail [expr {$y_fbtail - 2.0}]

set drains [concat [lrepeat 5 FT] {VBF VBF} [lrepeat 5 FT]]
lassign [unit_row VSS $drains [lrepeat 12 VBF]] stripes gates
mos xfbtail nfet $w_fbtail 26 $col_fb $y_fbtail    ;# M5 20 and M6 4 fingers of 7.5 um, the 5:1 mirror
wire_row nfet $col_fb $y_fbtail $w_fbtail 26 $stripes $gates \
    [dict create VSS $y_fbtail FT $y_ft_tail VBF $y_vbf_tail] [dict create VBF top]

# ---------------------------------------------------------------- feedback pair

# ABBA ABBA of two-finger units, A = M3 (FS, FBO), B = M4 (RP, FBB)
set w_fbpair 10
set y_fbo_pair [expr {$y_fbpair + 2.5}]
set y_fbb_pair [expr {$y_fbpair - 2.5}]

lassign [unit_row FT {FBO FBB FBB FBO FBO FBB FBB FBO} {FS RP RP FS FS RP RP FS}] stripes gates
mos xfbpair nfet $w_fbpair 18 $col_fb $y_fbpair    ;# M3 and M4 8 fingers of 10 um each
wire_row nfet $col_fb $y_fbpair $w_fbpair 18 $stripes $gates \
    [dict create FT $y_fbpair FBO $y_fbo_pair FBB $y_fbb_pair] [dict create FS top RP bottom]

# ---------------------------------------------------------------- followers

# M2 and M11 mirrored in wells of their own tied to their sources; M1 and M10
# share the VDD well between them, ABBA with A = M1 (FS) and B = M10 (RP)
set w_follow 20
set y_fs_follow [expr {$y_follow + 3.0}]
set y_rp_follow [expr {$y_follow - 3.0}]
set y_follow_gates [pad_y pfet $y_follow $w_follow -1]
set y_vbp          [pad_y pfet $y_follow $w_follow 1]

lassign [unit_row FS {VSS VSS} {SRC SRC}] stripes gates
mos xfollow_src pfet $w_follow 6 $x_follow_src $y_follow    ;# M2 4 fingers of 20 um, weak inversion at 40 uA
wire_row pfet $x_follow_src $y_follow $w_follow 6 $stripes $gates \
    [dict create FS $y_fs_follow VSS $y_follow] [dict create SRC bottom]

lassign [unit_row VDD {FS RP RP FS} [lrepeat 4 VBP]] stripes gates
mos xfollow_sources pfet $w_follow 10 $col_fb $y_follow    ;# M1 and M10 4 fingers of 20 um each, 40 uA
wire_row pfet $col_fb $y_follow $w_follow 10 $stripes $gates \
    [dict create VDD $y_follow FS $y_fs_follow RP $y_rp_follow] [dict create VBP top]

lassign [unit_row RP {VSS VSS} {RN RN}] stripes gates
mos xfollow_rep pfet $w_follow 6 $x_follow_rep $y_follow    ;# M11 as M2
wire_row pfet $x_follow_rep $y_follow $w_follow 6 $stripes $gates \
    [dict create RP $y_rp_follow VSS $y_follow] [dict create RN bottom]

# well ties
set half_follow  [ring_half_width 6]
set half_sources [ring_half_width 10]
foreach {x y} [list [expr {$x_follow_src - $half_follow}] $y_fs_follow \
                    [expr {$x_follow_src + $half_follow}] $y_fs_follow \
                    [expr {$x_follow_rep - $half_follow}] $y_rp_follow \
                    [expr {$x_follow_rep + $half_follow}] $y_rp_follow \
                    [expr {$col_fb - $half_sources}] $y_follow \
                    [expr {$col_fb + $half_sources}] $y_follow] {
    via1 $x $y
}
hwire m2 [expr {$x_follow_src - $half_follow}] [stripe_x $col_fb 10 8] $y_fs_follow
hwire m2 [stripe_x $col_fb 10 4] [expr {$x_follow_rep + $half_follow}] $y_rp_follow
hwire m2 [expr {$col_fb - $half_sources}] [expr {$col_fb + $half_sources}] $y_follow

# ---------------------------------------------------------------- resistor arrays

# RL: the units of each load interleaved A B B A, the two outputs side by side
# over the pair's centre
set rl_order {dummy pair.R1:B pair.R2:B pair.R2:A pair.R1:A dummy}
set x_rl0 [expr {$col_main - 1.5 * $res_pitch}]

# RF group: the two units of each resistor mirrored about the centre, so every
# copy of RF shares one centroid with R1 and R2; FBB and FBO leave over the
# feedback pair's centre
set rf_order {dummy fb.R4:A fb.R5:B fb.R6:A fb.R7:B fb.R8:A fb.R1:A fb.R2:A fb.R3:A
              fb.R3:B fb.R2:B fb.R1:B fb.R8:B fb.R7:A fb.R6:B fb.R5:A fb.R4:B dummy}
set x_rf0 [expr {$col_fb - 10.5 * $res_pitch}]

set vdd_heads {}
lassign [res_array xrl $rl_order $x_rl0 4.87] rl_exits rl_ring
lassign [res_array xrf $rf_order $x_rf0 16.12] rf_exits rf_ring

# ---------------------------------------------------------------- VDD

# along the lower heads of both arrays, fed from the follower sources
set x_vdd_riser 46.0
hwire m2 [tcl::mathfunc::min {*}$vdd_heads] $x_vdd_riser $y_vdd_strap
via2 $x_vdd_riser $y_vdd_strap
via2 $x_vdd_riser $y_follow
vwire m3 $x_vdd_riser $y_follow $y_vdd_strap

# ---------------------------------------------------------------- outputs

set x_outn [dict get $rl_exits OUTN]
set x_outp [dict get $rl_exits OUTP]
foreach {x y} [list $x_outn $y_outn_pair $x_outp $y_outp_pair] {
    via12 $x $y_exit
    via2 $x $y
    vwire m3 $x $y $y_exit
}
hwire m2 [stripe_x $col_main 10 4] [expr {$x_outp + 0.2}] $y_outp_pair

# ---------------------------------------------------------------- feedback nets from RF

# RD leaves its head in metal2 alone: a lone via2 pad is under the 0.24 um2
# minimum of metal3
set x_rd 25.5
set x_rd_head [dict get $rf_exits RD]
via1 $x_rd_head $y_exit
hwire m2 $x_rd $x_rd_head $y_exit
via2 $x_rd $y_exit
via2 $x_rd $y_rd_replica
vwire m3 $x_rd $y_rd_replica $y_exit

set x_fbb [dict get $rf_exits FBB]
set x_fbo [dict get $rf_exits FBO]
set x_vbf [dict get $rf_exits VBF]
foreach {x y} [list $x_fbb $y_fbb_pair $x_fbo $y_fbo_pair $x_vbf $y_vbf_tail] {
    via12 $x $y_exit
    via2 $x $y
    vwire m3 $x $y $y_exit
}
via2 $x_vbf [pad_y nfet $y_fbtail $w_fbtail 1]
hwire m2 [stripe_x $col_fb 26 12] [expr {$x_vbf + 0.2}] $y_vbf_tail

# ---------------------------------------------------------------- SRC

# cascode drains up to the pair, and across to the SRC follower's gates
foreach x {15.5 22.5} {
    via2 $x $y_src_cascode
    via2 $x $y_pair
    vwire m3 $x $y_src_cascode $y_pair
}
set x_src 33.6
hwire m2 [stripe_x $x_right 13 11] $x_src $y_src_cascode
via2 $x_src $y_src_cascode
via2 $x_src $y_follow_gates
vwire m3 $x_src $y_src_cascode $y_follow_gates
hwire m2 $x_src [gate_x $x_follow_src 6 1] $y_follow_gates 0.32

# ---------------------------------------------------------------- RN

# replica tail to M7's source, then under the followers to M11's gates
set y_rn_over  31.0
set y_rn_under 27.8
set x_rn_replica 27.1
set x_rn_mid     34.6
set x_rn_right   63.0
foreach {x y1 y2} [list $col_main $y_src_cascode $y_rn_over \
                        $x_rn_replica $y_rn_over $y_rn_replica \
                        $x_rn_mid $y_rn_under $y_rn_over \
                        $x_rn_right $y_rn_under $y_follow_gates] {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
}
hwire m2 $col_main $x_rn_mid $y_rn_over
hwire m2 $x_rn_mid $x_rn_right $y_rn_under
hwire m2 [gate_x $x_follow_rep 6 4] $x_rn_right $y_follow_gates 0.32

# ---------------------------------------------------------------- FS, RP and FT

# FS and RP down to the feedback pair's gates, mirrored about its centre
set x_fs 44.5
set x_rp 55.5
set y_fs_pair [pad_y nfet $y_fbpair $w_fbpair 1]
set y_rp_pair [pad_y nfet $y_fbpair $w_fbpair -1]
foreach {x y1 y2} [list $x_fs $y_fs_pair $y_fs_follow $x_rp $y_rp_pair $y_rp_follow] {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
}
hwire m2 [gate_x $col_fb 18 14] $x_rp $y_rp_pair 0.32

set x_ft {43.4 56.6}
foreach x $x_ft {
    via2 $x $y_fbpair
    via2 $x $y_ft_tail
    vwire m3 $x $y_ft_tail $y_fbpair
}
hwire m2 [stripe_x $col_fb 26 2] [expr {[lindex $x_ft 1] + 0.2}] $y_ft_tail

# ---------------------------------------------------------------- ground

# three metal3 spines joined by a rail along the bottom edge
set y_rail 1.0
hwire m2 0.5 65.0 $y_rail 1.0
foreach {x y_top} [list $x_spine_left 57.5 $x_spine_mid $y_follow $x_spine_right 62.0] {
    vwire m3 $x 0.5 [expr {$y_top + 0.5}] 1.0
    foreach dx {-0.25 0.25} {
        via2 [expr {$x + $dx}] $y_rail
    }
}

proc to_spine {x_ring x_spine y} {
    via1 $x_ring $y
    hwire m2 $x_ring $x_spine $y
    via2 $x_spine $y
}

# tail sources and ring
set half_lower [ring_half_width 30]
hwire m2 $x_spine_left [expr {$col_main + $half_lower}] $y_vss_lower
via2 $x_spine_left $y_vss_lower
foreach x [list [expr {$col_main - $half_lower}] [expr {$col_main + $half_lower}]] {
    via1 $x $y_vss_lower
}

# feedback tail sources and ring
set half_fbtail [ring_half_width 26]
hwire m2 $x_spine_mid $x_spine_right $y_fbtail
via2 $x_spine_mid $y_fbtail
via2 $x_spine_right $y_fbtail
foreach x [list [expr {$col_fb - $half_fbtail}] [expr {$col_fb + $half_fbtail}]] {
    via1 $x $y_fbtail
}

# follower drains
hwire m2 $x_spine_mid [stripe_x $x_follow_src 6 4] $y_follow
via2 $x_spine_mid $y_follow
hwire m2 [stripe_x $x_follow_rep 6 2] $x_spine_right $y_follow
via2 $x_spine_right $y_follow

# remaining rings; M7's joins the pair's
to_spine [expr {$x_left - $half_side}] $x_spine_left $y_cascode
to_spine [expr {$col_main - [ring_half_width 10]}] $x_spine_left [expr {$y_pair - 1.0}]
to_spine [expr {$col_fb - [ring_half_width 18]}] $x_spine_mid 24.2
to_spine [lindex $rl_ring 0] $x_spine_left 57.0
to_spine [lindex $rf_ring 2] $x_spine_right 62.0
rect m1 [expr {$col_main + [ring_half_width 10]}] [expr {$y_pair - 0.2}] \
    [expr {$x_replica - [ring_half_width 3]}] [expr {$y_pair + 0.2}]

# ---------------------------------------------------------------- ports and labels

set y_vbn [pad_y nfet $y_lower $w_tail 1]
hwire m2 $x_port [gate_x $col_main 30 1] $y_vbn 0.32
hwire m2 $x_port [gate_x $x_left 13 1] $y_vbc 0.32
hwire m2 $x_port [gate_x $col_main 10 1] $y_in 0.32
hwire m2 $x_port [gate_x $col_main 10 3] $y_fbi 0.32
hwire m2 [gate_x $x_replica 3 1] 29.6 $y_vdac 0.32

set x_pin [expr {$x_port + 0.2}]
pin VDD  m2 27.9 $y_vdd_strap
pin VSS  m2 20.0 $y_rail
pin IN   m2 $x_pin $y_in
pin FBI  m2 $x_pin $y_fbi
pin FBO  m3 $x_fbo 27.0
pin OUTP m3 $x_outp 48.0
pin OUTN m3 $x_outn 48.0
pin VDAC m2 29.4 $y_vdac
pin VBN  m2 $x_pin $y_vbn
pin VBC  m2 $x_pin $y_vbc
pin VBP  m2 $col_fb $y_vbp

# Inner nets carry the names that benches probe once the core is extracted
# (xcore.xfb.fs becomes xcore.xfb_fs). Under a layout fault the extraction
# keeps these label texts; a label with a slash is taken for a hierarchical
# name and dropped.
pin SRC        m3 15.5 32.0
pin xpair_TAIL m3 10.0 16.0
pin xfb_RT     m3 $col_main 16.0
pin xfb_RN     m2 30.0 $y_rn_over
pin xfb_RD     m3 $x_rd 48.0
pin xfb_FS     m3 $x_fs 27.0
pin xfb_RP     m3 $x_rp 27.0
pin xfb_FT     m3 [lindex $x_ft 0] 15.0
pin xfb_FBB    m3 $x_fbb 27.0
pin xfb_VBF    m3 $x_vbf 27.0

# ---------------------------------------------------------------- output

gds write build/layout/balun_core.gds
quit -noprompt
