# ----------------------------------------------------------------------------
# cmfb.tcl : switched-capacitor common-mode feedback layout, drawn in Magic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

begin_cell cmfb

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

# Each side is two pairs sharing a node: vcm-topp-outp on p1 then p2, and
# vbn-botp-cmfb on p1 then p2. The n side mirrors the p side, and both
# sides share the cmfb column in the middle.
proc switches {on1 on2} {
    return [list \
        {vcm vcm vcm} \
        [list vcm $on1 topp] [list topp $on2 outp] \
        [list vbn $on1 botp] [list botp $on2 cmfb] [list cmfb $on2 botn] [list botn $on1 vbn] \
        [list outn $on2 topn] [list topn $on1 vcm] \
        {vcm vcm vcm}]
}

set nmos_row [switches p1 p2]
set pmos_row [switches p1b p2b]
set order {vcm topp outp vbn botp cmfb botn outn topn}

# ----------------------------------------------------------------------------
# Straps and capacitor positions, mirrored about the centre line
# ----------------------------------------------------------------------------

# C1 and C2 share one Metal5 plate on cmfb, with C3 and C4 outside them.
# The MIM gap keeps their TopMetal1 top plates 1.64 um apart (TM1.b).
set big        8.2
set small      4.5
set mim_gap    2.0
set cap_gap    1.5
set big_x      [expr {($big + $mim_gap) / 2.0}]
set small_x    [expr {$big_x + $big / 2.0 + 0.6 + $cap_gap + $small / 2.0 + 0.6}]

set out_x      $big_x
set top_x      $small_x
set bottom_x   [expr {$small_x - 1.6}]

set straps [list [list cmfb -0.3 0.6]]
foreach {net centre} [list vcm 1.2 vbn 2.4 p1 3.6 p2 6.4 p1b 7.6 p2b 8.8 vss 10.0 vdda 11.2] {
    lappend straps [list $net [expr {-$centre - 0.3}] 0.6] [list $net [expr {$centre - 0.3}] 0.6]
}
foreach {left right centre} [list outp outn $out_x botp botn $bottom_x topp topn $top_x] {
    lappend straps [list $left [expr {-$centre - 0.3}] 0.6] [list $right [expr {$centre - 0.3}] 0.6]
}

set edge [q [expr {$small_x + $small / 2.0 + 0.6 + 1.0}]]
set rx1 -$edge
set rx2 $edge

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------

set ring_width 0.5
set ring_gap   0.9

proc centred {kind y width length fingers order gates} {
    set x0 [q [expr {-[row_width $length $fingers] / 2.0}]]
    return [mos_row $kind $x0 $y $width $length $fingers $order $gates 1]
}

# NMOS switches in the substrate ring
set y 0.0
set y [expr {$y + $ring_width + $ring_gap}]
set y [centred n $y 0.5 0.3 $nmos_row $order {p1 p2}]
set y [q [expr {$y + $ring_gap}]]
ring p vss $rx1 0.0 $rx2 [expr {$y + $ring_width}]
set y [expr {$y + $ring_width + 1.5}]

# PMOS switches in their well
set well_bottom $y
set y [expr {$y + 0.5}]
set ntap_bottom $y
set y [expr {$y + $ring_width + $ring_gap}]
set y [centred p $y 1.0 0.3 $pmos_row $order {p1b p2b}]
set y [q [expr {$y + $ring_gap}]]
ring n vdda $rx1 $ntap_bottom $rx2 [expr {$y + $ring_width}]
set y [expr {$y + $ring_width + 0.5}]
rect nwell [expr {$rx1 - 0.5}] $well_bottom [expr {$rx2 + 0.5}] $y

# capacitors, landings first
set y [expr {$y + 1.0}]
set centre [expr {$y + 0.4 + 1.2 + 0.6 + $big / 2.0}]
set small_centre [expr {$y + 0.4 + 1.2 + 0.6 + $small / 2.0}]
mim outp cmfb -$big_x $centre $big -$out_x 0.0
mim outn cmfb $big_x $centre $big $out_x 0.0
rect m5 [expr {-$big_x + $big / 2.0}] [expr {$centre - $big / 2.0 - 0.6}] [expr {$big_x - $big / 2.0}] [expr {$centre + $big / 2.0 + 0.6}]
mim topp botp -$small_x $small_centre $small -$top_x -$bottom_x
mim topn botn $small_x $small_centre $small $top_x $bottom_x

# ----------------------------------------------------------------------------
# Straps and ports
# ----------------------------------------------------------------------------

set ports {outp outn cmfb vcm vbn p1 p1b p2 p2b vdda vss}
foreach entry [interconnect $straps] {
    lassign $entry net x1 y1 x2 y2
    if {$net ni $ports} continue
    set ports [lsearch -all -inline -not -exact $ports $net]
    set ym [expr {($y1 + $y2) / 2.0}]
    pin $net m3 $x1 $ym $x2 [expr {$ym + 0.6}]
}

select top cell
save cmfb
gds write cmfb.gds
puts "cmfb [box values]"
quit -noprompt
