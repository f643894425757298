# ----------------------------------------------------------------------------
# int1_caps.tcl : unit MIM array for Cs1 and Ci1, drawn in Magic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

begin_cell int1_caps

# ----------------------------------------------------------------------------
# Units and their assignment
# ----------------------------------------------------------------------------

# An 18.2 um MIM square is 0.50 pF (1.5 fF/um2 and 0.04 fF/um of edge).
set side     18.2
set plate    [expr {$side + 1.2}]
set pitch_x  [expr {$plate + 2.0}]
set bus      0.6
set bus_step 1.2

# A Cs1 p, B Cs1 n, C Ci1 p, D Ci1 n, X dummy. The p side takes the left
# half and the n side mirrors it. Within a half Cs1 and Ci1 share their
# centroid, and the two rows are alike, so every unit has one open edge and
# a neighbour on each side.
set grid {
    {X C A C D B D X}
    {X C A C D B D X}
}
array set plates {
    A {topp botp}
    B {topn botn}
    C {sumn outp}
    D {sump outn}
    X {vss vss}
}

# Buses and straps keep the two plates of Cs1 and of Ci1 on tracks apart,
# because coupling across a capacitor's plates adds to it and moves a1.
# Each bus track holds a p net on the left and its mate on the right.
set left   {topp sumn vss outp botp}
set right  {topn sump vss outn botn}
set tracks {{topp topn} {sumn sump} vss {outp outn} {botp botn}}

# ----------------------------------------------------------------------------
# Rows, bottom to top, each over a channel of its own buses
# ----------------------------------------------------------------------------

set columns [llength [lindex $grid 0]]
set x_first [expr {-($columns - 1) * $pitch_x / 2.0}]
set x_last  [expr {-$x_first}]
set strap_left  [expr {$x_first - $plate / 2.0 - 1.0}]
set strap_right [expr {$x_last + $plate / 2.0 + 1.0}]

set buses {}
set y 0.0
foreach row [lreverse $grid] {
    set nets {}
    foreach unit $row {
        foreach net $plates($unit) {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set used {}
    foreach track $tracks {
        foreach net $track {
            if {$net in $nets} {
                lappend used $track
                break
            }
        }
    }

    # buses, the first nearest the units
    set bus_y [dict create]
    set by [expr {$y + 0.6 + ([llength $used] - 1) * $bus_step}]
    foreach track $used {
        foreach net $track {
            dict set bus_y $net $by
        }
        set by [expr {$by - $bus_step}]
    }
    set bottom [expr {$y + 0.6 + ([llength $used] - 1) * $bus_step + $bus + 0.6 + 1.6}]

    set column 0
    foreach unit $row {
        set xc [expr {$x_first + $column * $pitch_x}]
        incr column
        lassign $plates($unit) top bot
        set lead [expr {$xc < 0 ? -4.0 : 4.0}]
        set top_x [expr {$xc + $lead}]
        set bot_x [expr {$xc - $lead}]
        set land [mim $top $bot $xc [expr {$bottom + $plate / 2.0}] $side $top_x $bot_x]
        foreach {net x} [list $top $top_x $bot $bot_x] {
            set target [dict get $bus_y $net]
            rect m3 [expr {$x - 0.3}] $target [expr {$x + 0.3}] $land
            rect via3 [expr {$x - 0.15}] [expr {$target + 0.15}] [expr {$x + 0.15}] [expr {$target + $bus - 0.15}]
            lappend buses [list $net $x $target]
        }
    }
    set y [expr {$bottom + $plate + 1.0}]
}

# ----------------------------------------------------------------------------
# Buses to the edge straps
# ----------------------------------------------------------------------------

set straps {}
set index 0
foreach net $left {
    dict set straps $net [list [expr {$strap_left - $index * $bus_step}]]
    incr index
}
set index 0
foreach net $right {
    dict lappend straps $net [expr {$strap_right + $index * $bus_step}]
    incr index
}

set extent [dict create]
foreach entry $buses {
    lassign $entry net x by
    set key [list $net $by]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] low high
    } else {
        set low $x
        set high $x
    }
    foreach sx [dict get $straps $net] {
        set low [expr {min($low, $sx)}]
        set high [expr {max($high, $sx)}]
    }
    dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

set reach [dict create]
dict for {key span} $extent {
    lassign $key net by
    lassign $span low high
    rect m4 [expr {$low - 0.3}] $by [expr {$high + 0.3}] [expr {$by + $bus}]
    foreach sx [dict get $straps $net] {
        rect via3 [expr {$sx - 0.15}] [expr {$by + 0.15}] [expr {$sx + 0.15}] [expr {$by + $bus - 0.15}]
        dict lappend reach [list $net $sx] $by
    }
}

set done {}
dict for {key heights} $reach {
    lassign $key net sx
    set low [tcl::mathfunc::min {*}$heights]
    set high [expr {[tcl::mathfunc::max {*}$heights] + $bus}]
    rect m3 [expr {$sx - 0.3}] $low [expr {$sx + 0.3}] $high
    if {$net ni $done} {
        lappend done $net
        pin $net m3 [expr {$sx - 0.3}] $low [expr {$sx + 0.3}] [expr {$low + 0.6}]
    }
}

# ----------------------------------------------------------------------------
# Substrate ring on vss
# ----------------------------------------------------------------------------

select top cell
lassign [box values] bx1 by1 bx2 by2
set rx1 [q [expr {$bx1 - 1.5}]]
set ry1 [q [expr {$by1 - 2.5}]]
set rx2 [q [expr {$bx2 + 1.5}]]
set ry2 [q [expr {$by2 + 1.5}]]
ring p vss $rx1 $ry1 $rx2 $ry2
foreach sx [dict get $straps vss] {
    set low [tcl::mathfunc::min {*}[dict get $reach [list vss $sx]]]
    rect m3 [expr {$sx - 0.3}] $ry1 [expr {$sx + 0.3}] $low
    rect m2 [expr {$sx - 0.3}] $ry1 [expr {$sx + 0.3}] [expr {$ry1 + 0.5}]
    rect via1 [expr {$sx - 0.15}] [expr {$ry1 + 0.15}] [expr {$sx + 0.15}] [expr {$ry1 + 0.35}]
    rect via2 [expr {$sx - 0.15}] [expr {$ry1 + 0.15}] [expr {$sx + 0.15}] [expr {$ry1 + 0.35}]
}

select top cell
save int1_caps
gds write int1_caps.gds
puts "int1_caps [box values]"
quit -noprompt
