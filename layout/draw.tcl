# ----------------------------------------------------------------------------
# draw.tcl : shared drawing procedures for the analog core layouts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

namespace eval draw {
    namespace export begin_cell q rect pin row_width mos_row ring interconnect stack mim
    variable cont        0.20   ;# diffusion contact strip, also the via width
    variable gate_cont   0.11   ;# gate to diffusion contact
    variable diff_cont   0.07   ;# diffusion around a contact
    variable diff_break  0.30   ;# space between diffusion islands in a row
    variable poly_ext    0.18   ;# gate poly beyond diffusion
    variable bar_gap     0.25   ;# diffusion to gate contact bar
    variable bar_height  0.30
    variable m2_space    0.45
    variable gate_track  0.50
    variable track_max   1.20

    # M2 tracks, ring segments and via landings, each {net x1 y1 x2 y2}
    variable tracks {}
    variable taps {}
    variable landings {}
}

# empty cell in the build folder, BUILD or build/layout
proc draw::begin_cell {name} {
    global env
    set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build/layout"}]
    file mkdir $build
    cd $build
    drc off
    snap internal
    file delete -force $name.mag
    load $name -silent
    select top cell
    erase *
}

# snap to the 5 nm grid
proc draw::q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc draw::pin {net layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

# Width of a row of fingers, each given as {left_net gate_net right_net}.
proc draw::row_width {length fingers} {
    variable cont; variable gate_cont; variable diff_cont; variable diff_break
    set width [expr {2 * $diff_cont + $cont}]
    set previous ""
    foreach finger $fingers {
        lassign $finger left gate right
        if {$previous ne "" && $left ne $previous} {
            set width [expr {$width + 2 * $diff_cont + $diff_break + $cont}]
        }
        set width [expr {$width + 2 * $gate_cont + $length + $cont}]
        set previous $right
    }
    return $width
}

# Draws one row of equal fingers with shared diffusion above y, breaking the
# diffusion where neighbouring fingers do not share a net. Source and drain
# columns are strapped by M2 tracks, one per net in the order of sd_order,
# over the diffusion or, for narrow fingers, below the row. Gates are
# strapped by M2 tracks above the gate contact bar. A group whose gate net
# is that of the row's end column is a dummy and is tied to that column in
# Metal1. Returns the top of the row.
proc draw::mos_row {kind x0 y width length fingers sd_order gate_order {below 0}} {
    variable cont; variable gate_cont; variable diff_cont; variable diff_break
    variable poly_ext; variable bar_gap; variable bar_height
    variable m2_space; variable gate_track; variable track_max; variable tracks

    if {$kind eq "n"} {
        lassign {ndiff nfet ndc} diff fet contact
    } else {
        lassign {pdiff pfet pdc} diff fet contact
    }
    set count [llength $sd_order]
    set y0 [q [expr {$y + 0.6 + ($below ? $count * ($gate_track + $m2_space) : 0)}]]
    set top [expr {$y0 + $width}]

    # columns and gates
    set columns {}
    set gates {}
    set x [expr {$x0 + $diff_cont}]
    set island $x0
    set previous ""
    foreach finger $fingers {
        lassign $finger left gate right
        if {$previous eq ""} {
            lappend columns [list $x $left]
        } elseif {$left ne $previous} {
            set end [expr {$x + $cont + $diff_cont}]
            rect $diff $island $y0 $end $top
            set island [expr {$end + $diff_break}]
            set x [expr {$island + $diff_cont}]
            lappend columns [list $x $left]
        }
        set gx [expr {$x + $cont + $gate_cont}]
        lappend gates [list $gx $gate]
        set x [expr {$gx + $length + $gate_cont}]
        lappend columns [list $x $right]
        set previous $right
    }
    rect $diff $island $y0 [expr {$x + $cont + $diff_cont}] $top

    # gate poly, contact bar and Metal1 bar by group
    set bar [expr {$top + $bar_gap}]
    foreach g $gates {
        lassign $g gx net
        rect poly $gx [expr {$y0 - $poly_ext}] [expr {$gx + $length}] $bar
        rect $fet $gx $y0 [expr {$gx + $length}] $top
    }
    set groups {}
    foreach g $gates {
        lassign $g gx net
        if {[llength $groups] && [lindex $groups end 2] eq $net} {
            lset groups end 1 [expr {$gx + $length}]
        } else {
            lappend groups [list $gx [expr {$gx + $length}] $net]
        }
    }
    # gates shorter than 0.3 um get their bars widened to enclose the contact
    set reach [expr {max(0.0, 0.15 - $length / 2.0)}]
    foreach group $groups {
        lassign $group gx1 gx2 net
        rect poly [expr {$gx1 - $reach}] $bar [expr {$gx2 + $reach}] [expr {$bar + $bar_height}]
        rect m1 [expr {$gx1 - $reach}] [expr {$bar + 0.02}] [expr {$gx2 + $reach}] [expr {$bar + $bar_height - 0.02}]
    }
    foreach g $gates {
        lassign $g gx net
        set centre [expr {$gx + $length / 2.0}]
        rect pc [expr {$centre - 0.08}] [expr {$bar + 0.07}] [expr {$centre + 0.08}] [expr {$bar + 0.23}]
    }

    # source and drain columns
    set bottom [expr {$below ? $y + 0.3 : $y0 + 0.02}]
    foreach column $columns {
        lassign $column cx net
        rect m1 [expr {$cx - 0.01}] $bottom [expr {$cx + $cont + 0.01}] [expr {$top - 0.02}]
        rect $contact $cx [expr {$y0 + $diff_cont}] [expr {$cx + $cont}] [expr {$top - $diff_cont}]
    }

    # dummies tied at the row ends
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set kept {}
    foreach group $groups {
        lassign $group gx1 gx2 net
        if {$group eq [lindex $groups 0] && $net eq [lindex $first 1]} {
            set cx [lindex $first 0]
            rect m1 [expr {$cx - 0.01}] [expr {$top - 0.1}] [expr {$cx + $cont + 0.01}] [expr {$bar + $bar_height - 0.02}]
            rect m1 [expr {$cx - 0.01}] [expr {$bar + 0.02}] $gx2 [expr {$bar + $bar_height - 0.02}]
        } elseif {$group eq [lindex $groups end] && $net eq [lindex $last 1]} {
            set cx [lindex $last 0]
            rect m1 [expr {$cx - 0.01}] [expr {$top - 0.1}] [expr {$cx + $cont + 0.01}] [expr {$bar + $bar_height - 0.02}]
            rect m1 $gx1 [expr {$bar + 0.02}] [expr {$cx + $cont + 0.01}] [expr {$bar + $bar_height - 0.02}]
        } else {
            lappend kept $group
        }
    }

    # source and drain tracks
    if {$below} {
        set height $gate_track
        set step [expr {$gate_track + $m2_space}]
        set start [expr {$y + 0.35}]
    } else {
        set height [expr {min($track_max, ($width - 0.2 - ($count - 1) * $m2_space) / $count)}]
        set step [expr {($width - 0.2 - $height) / max(1, $count - 1)}]
        set start [expr {$y0 + 0.1}]
    }
    set index 0
    foreach net $sd_order {
        set ty [q [expr {$start + $index * $step}]]
        incr index
        set low 1e9
        set high -1e9
        foreach column $columns {
            lassign $column cx cnet
            if {$cnet eq $net} {
                rect via1 $cx [expr {$ty + 0.05}] [expr {$cx + $cont}] [expr {$ty + $height - 0.05}]
                set low [expr {min($low, $cx - 0.1)}]
                set high [expr {max($high, $cx + $cont + 0.1)}]
            }
        }
        lappend tracks [list $net $low $ty $high [expr {$ty + $height}]]
    }

    # gate tracks
    set ty [expr {$bar + $bar_height + $m2_space}]
    foreach net $gate_order {
        set low $x0
        set high [expr {$x + $cont + $diff_cont}]
        foreach group $kept {
            lassign $group gx1 gx2 gnet
            if {$gnet ne $net} continue
            set centre [expr {($gx1 + $gx2) / 2.0}]
            rect m1 [expr {$centre - 0.11}] [expr {$bar + 0.02}] [expr {$centre + 0.11}] [expr {$ty + $gate_track}]
            rect via1 [expr {$centre - 0.1}] [expr {$ty + 0.05}] [expr {$centre + 0.1}] [expr {$ty + $gate_track - 0.05}]
            set low [expr {min($low, $centre - 0.2)}]
            set high [expr {max($high, $centre + 0.2)}]
        }
        lappend tracks [list $net $low $ty $high [expr {$ty + $gate_track}]]
        set ty [expr {$ty + $gate_track + $m2_space}]
    }
    return [q $ty]
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

# Tap ring of the given width with its contact and Metal1; the bottom and
# top segments are kept for the vias that tie the ring to its net.
proc draw::ring {kind net x1 y1 x2 y2 {width 0.5}} {
    variable taps
    if {$kind eq "n"} {
        lassign {nsd nsc} tap contact
    } else {
        lassign {psd psc} tap contact
    }
    set inset [expr {($width - 0.2) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $width - $inset}] \
                            [expr {$x1 + $inset}] [expr {$y2 - $width + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
                            [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $width - $inset}] [expr {$y2 - $inset}] \
                            [expr {$x2 - $width + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]] {
        rect $contact $a $b $c $d
    }
    lappend taps [list $net $x1 $y1 $x2 [expr {$y1 + $width}]]
    lappend taps [list $net $x1 [expr {$y2 - $width}] $x2 $y2]
}

# ----------------------------------------------------------------------------
# Metal2 tracks and Metal3 straps
# ----------------------------------------------------------------------------

# Draws every M2 track from its vias to the Metal3 straps of its net on its
# own side of the centre line, or to the nearest one where that side has
# none, so that rows placed side by side keep their tracks apart. Then the
# straps, each a list of {net x width}, with a via2 on every track of the
# net that they cross and a via1 and via2 stack on every ring segment of it.
proc draw::interconnect {straps} {
    variable tracks; variable taps; variable landings
    set drawn {}
    foreach track $tracks {
        lassign $track net x1 y1 x2 y2
        set nearest {}
        set distance 1e9
        set reached {}
        foreach strap $straps {
            lassign $strap snet sx width
            if {$snet ne $net} continue
            set centre [expr {$sx + $width / 2.0}]
            if {($centre < 0 && $x1 < 0) || ($centre >= 0 && $x2 > 0)} {
                lappend reached $strap
            }
            set gap [expr {max($x1 - $sx - $width, $sx - $x2)}]
            if {$gap < $distance} {
                set distance $gap
                set nearest $strap
            }
        }
        if {![llength $reached] && $nearest ne ""} {
            set reached [list $nearest]
        }
        foreach strap $reached {
            lassign $strap snet sx width
            set x1 [expr {min($x1, $sx - 0.1)}]
            set x2 [expr {max($x2, $sx + $width + 0.1)}]
        }
        rect m2 $x1 $y1 $x2 $y2
        lappend drawn [list $net $x1 $y1 $x2 $y2]
    }
    set areas {}
    foreach strap $straps {
        lassign $strap net x width
        set x2 [expr {$x + $width}]
        set low 1e9
        set high -1e9
        foreach track $drawn {
            lassign $track tnet tx1 ty1 tx2 ty2
            if {$tnet ne $net || $tx1 > $x || $tx2 < $x2} continue
            rect via2 [expr {$x + 0.1}] [expr {$ty1 + 0.05}] [expr {$x2 - 0.1}] [expr {$ty2 - 0.05}]
            set low [expr {min($low, $ty1)}]
            set high [expr {max($high, $ty2)}]
        }
        foreach landing $landings {
            lassign $landing lnet lx1 ly1 lx2 ly2
            if {$lnet ne $net || $lx1 > $x || $lx2 < $x2} continue
            set low [expr {min($low, $ly1)}]
            set high [expr {max($high, $ly2)}]
        }
        foreach tap $taps {
            lassign $tap tnet tx1 ty1 tx2 ty2
            if {$tnet ne $net || $tx1 > $x || $tx2 < $x2} continue
            rect m2 $x $ty1 $x2 $ty2
            rect via1 [expr {$x + 0.1}] [expr {$ty1 + 0.15}] [expr {$x2 - 0.1}] [expr {$ty2 - 0.15}]
            rect via2 [expr {$x + 0.1}] [expr {$ty1 + 0.15}] [expr {$x2 - 0.1}] [expr {$ty2 - 0.15}]
            set low [expr {min($low, $ty1)}]
            set high [expr {max($high, $ty2)}]
        }
        if {$low > $high} {
            error "strap $net at $x meets nothing"
        }
        rect m3 $x $low $x2 $high
        lappend areas [list $net $x $low $x2 $high]
    }
    return $areas
}

# ----------------------------------------------------------------------------
# Via stacks and MIM capacitors
# ----------------------------------------------------------------------------

# Via stack centred on x y from Metal3 up to the given metal (4 to 6), kept
# as a landing of the net for its Metal3 strap.
proc draw::stack {net x y level} {
    variable landings
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    if {$level >= 5} {
        rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    if {$level >= 6} {
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    lappend landings [list $net [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]]
}

# MIM capacitor of the given side centred on x y, drawn as the kit's
# cap_cmim generator draws it. The top plate is brought down in TopMetal1
# to a landing at top_x, the bottom plate in Metal5 to one at bottom_x,
# both 1.2 um below the bottom plate. Returns the landing height.
proc draw::mim {top bottom x y side top_x bottom_x} {
    set half [expr {$side / 2.0}]
    set plate [expr {$half + 0.6}]
    set land [expr {$y - $plate - 1.2}]
    rect m5 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
    rect m6 [expr {$top_x - 0.82}] [expr {$land - 0.82}] [expr {$top_x + 0.82}] [expr {$y - $half + 0.7}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcc [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
    rect m5 [expr {$bottom_x - 0.4}] [expr {$land - 0.4}] [expr {$bottom_x + 0.4}] [expr {$y - $plate}]
    stack $top $top_x $land 6
    stack $bottom $bottom_x $land 5
    return $land
}
