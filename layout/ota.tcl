# ----------------------------------------------------------------------------
# ota.tcl : folded-cascode OTA layout, drawn in Magic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

begin_cell ota

# ----------------------------------------------------------------------------
# Finger lists
# ----------------------------------------------------------------------------

# Drain columns with the source between them; end columns take one finger.
proc sourced_between {source drains gates} {
    set fingers {}
    for {set i 0} {$i < [llength $drains] - 1} {incr i} {
        lappend fingers [list [lindex $drains $i] [lindex $gates [expr {2 * $i}]] $source]
        lappend fingers [list $source [lindex $gates [expr {2 * $i + 1}]] [lindex $drains [expr {$i + 1}]]]
    }
    return $fingers
}

# Pairs of fingers around a shared drain, the source outside.
proc pairs {source gate drain count} {
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fingers [list $source $gate $drain] [list $drain $gate $source]
    }
    return $fingers
}

proc dummy {net} {
    return [list [list $net $net $net]]
}

# M12 (srcn), M13 (srcp) and M1 (tail), 7, 7 and 12 fingers of 8/1 um.
# Seven fingers cannot share the row's centroid when every drain column
# between two vdda columns takes two fingers, so M12 and M13 sit 0.36
# finger pitch either side of the centre.
set bias_drains {srcn srcp tail srcn tail tail srcp srcn tail tail srcp tail srcn srcp}
set bias_row [concat [dummy srcn] [sourced_between vdda $bias_drains [lrepeat 26 vbp]] [dummy srcp]]

# M6, M7 (vbn) and M4, M5 (cmfb), 9, 9, 4 and 4 fingers of 8/1 um
set sink_gates [lrepeat 26 vbn]
foreach index {5 7 11 12 13 14 18 20} {
    lset sink_gates $index cmfb
}
set sink_drains {}
for {set i 0} {$i < 7} {incr i} {
    lappend sink_drains foldn foldp
}
set sink_row [concat [dummy foldn] [sourced_between vss $sink_drains $sink_gates] [dummy foldp]]

# M2 (inp) and M3 (inn), 12 fingers each of 8/0.3 um, ABBA by pairs
set pair_row [dummy tail]
for {set i 0} {$i < 3} {incr i} {
    set pair_row [concat $pair_row [pairs tail inp foldn 1] [pairs tail inn foldp 2] [pairs tail inp foldn 1]]
}
set pair_row [concat $pair_row [dummy tail]]

# M10 (outn) and M11 (outp), 24 fingers each of 8/0.8 um over two rows
set cascode_a [concat [dummy srcn] [pairs srcn vcp outn 3] [pairs srcp vcp outp 6] [pairs srcn vcp outn 3] [dummy srcn]]
set cascode_b [concat [dummy srcp] [pairs srcp vcp outp 3] [pairs srcn vcp outn 6] [pairs srcp vcp outp 3] [dummy srcp]]

# M8 (boostn) and M9 (boostp), 4 fingers each of 6/0.3 um, two mirrored rows side by side
set folded_a [concat [dummy foldn] [pairs foldn boostn outn 1] [pairs foldp boostp outp 1] [dummy foldp]]
set folded_b [concat [dummy foldp] [pairs foldp boostp outp 1] [pairs foldn boostn outn 1] [dummy foldn]]

# M14, M15 (8/1 um) and M16, M17 (4/1 um), the gain boosters
set sink_n [concat [dummy boostn] [list {boostn foldn vss}]]
set sink_p [concat [list {vss foldp boostp}] [dummy boostp]]
set boost_load [concat [dummy boostn] [list {boostn vbp vdda} {vdda vbp boostp}] [dummy boostp]]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

#            name        kind  W    L    fingers      source and drain tracks     gate tracks
set rows {
    sink_n      n  8.0  1.0  sink_n      {boostn vss}                {foldn}
    sink_p      n  8.0  1.0  sink_p      {boostp vss}                {foldp}
    sink        n  8.0  1.0  sink_row    {foldn vss foldp}           {vbn cmfb}
    folded_a    n  6.0  0.3  folded_a    {outn foldn foldp outp}     {boostn boostp}
    folded_b    n  6.0  0.3  folded_b    {outn foldn foldp outp}     {boostn boostp}
    cascode_a   p  8.0  0.8  cascode_a   {outn srcn srcp outp}       {vcp}
    cascode_b   p  8.0  0.8  cascode_b   {outn srcn srcp outp}       {vcp}
    boost_load  p  4.0  1.0  boost_load  {boostn vdda boostp}        {vbp}
    bias        p  8.0  1.0  bias_row    {srcn vdda tail vdda srcp}  {vbp}
    pair        p  8.0  0.3  pair_row    {foldn tail foldp}          {inp inn}
}

set half 0.0
foreach {name kind width length list sd gate} $rows {
    set half [expr {max($half, [row_width $length [set $list]] / 2.0)}]
}
set xl [q [expr {-$half - 0.2}]]
set xr [q [expr {$half + 0.2}]]

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------

set ring_width 0.5
set ring_gap   0.9
set rx1 [q [expr {$xl - $ring_gap - $ring_width}]]
set rx2 [q [expr {$xr + $ring_gap + $ring_width}]]

# Rows on one line, each given by name and by where its left edge lies: a
# number, "centre", or "left" and "right" for mirrored rows a gap apart.
proc place {y entries {gap 1.0}} {
    global rows
    set top $y
    foreach {name where} $entries {
        foreach {row kind width length list sd gate} $rows {
            if {$row ne $name} continue
            global $list
            set fingers [set $list]
            set span [row_width $length $fingers]
            switch -- $where {
                centre  {set x0 [expr {-$span / 2.0}]}
                left    {set x0 [expr {-$gap / 2.0 - $span}]}
                right   {set x0 [expr {$gap / 2.0}]}
                default {set x0 [expr {$where < 0 ? $where - $span : $where}]}
            }
            set top [expr {max($top, [mos_row $kind [q $x0] $y $width $length $fingers $sd $gate])}]
        }
    }
    return [q $top]
}

# Substrate tap across the ring between two NMOS lines. Without it the
# middle of the sink row lies more than 20 um from a tap (LU.b).
proc strip {x1 x2 y} {
    rect psd $x1 [expr {$y + 0.3}] $x2 [expr {$y + 0.8}]
    rect m1 $x1 [expr {$y + 0.3}] $x2 [expr {$y + 0.8}]
    rect psc [expr {$x1 + 0.15}] [expr {$y + 0.45}] [expr {$x2 - 0.15}] [expr {$y + 0.65}]
    return [q [expr {$y + 0.8}]]
}

# NMOS, in the substrate ring
set y 0.0
set ptap_bottom $y
set y [expr {$y + $ring_width + $ring_gap}]
set y [place $y {sink centre}]
set y [strip $rx1 $rx2 $y]

# M14 and M15 flank the M8 and M9 rows, outside the boost straps
set y [place $y {sink_n -9.6 folded_a left folded_b right sink_p 9.6}]
set y [q [expr {$y + $ring_gap}]]
ring p vss $rx1 $ptap_bottom $rx2 [expr {$y + $ring_width}]
set y [expr {$y + $ring_width + 1.5}]

# PMOS on vdda, in their own well
set well_bottom $y
set y [expr {$y + 0.5}]
set ntap_bottom $y
set y [expr {$y + $ring_width + $ring_gap}]
foreach name {cascode_a cascode_b boost_load bias} {
    set y [place $y [list $name centre]]
}
set y [q [expr {$y + $ring_gap}]]
ring n vdda $rx1 $ntap_bottom $rx2 [expr {$y + $ring_width}]
set y [expr {$y + $ring_width + 0.5}]
rect nwell [expr {$rx1 - 0.5}] $well_bottom [expr {$rx2 + 0.5}] $y
set y [expr {$y + 1.5}]

# input pair, in a well of its own tied to tail
set well_bottom $y
set y [expr {$y + 0.5}]
set ntap_bottom $y
set y [expr {$y + $ring_width + $ring_gap}]
set y [place $y {pair centre}]
set y [q [expr {$y + $ring_gap}]]
ring n tail $rx1 $ntap_bottom $rx2 [expr {$y + $ring_width}]
set y [expr {$y + $ring_width + 0.5}]
rect nwell [expr {$rx1 - 0.5}] $well_bottom [expr {$rx2 + 0.5}] $y

# ----------------------------------------------------------------------------
# Metal3 straps, mirrored about the centre line
# ----------------------------------------------------------------------------

set straps [list [list tail -0.4 0.8]]
foreach {left right centre} {
    inp inn 1.4  foldn foldp 2.8  vbp vbp 4.2  srcn srcp 5.6  outn outp 7.0  boostn boostp 8.6
    vdda vdda 10.0  vcp vcp 11.4  vbn vbn 12.8  cmfb cmfb 14.2  vss vss 15.6
} {
    lappend straps [list $left [expr {-$centre - 0.4}] 0.8] [list $right [expr {$centre - 0.4}] 0.8]
}
set pins [interconnect $straps]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ports {inp inn outp outn cmfb vbp vcp vbn vdda vss}
foreach entry $pins {
    lassign $entry net x1 y1 x2 y2
    if {$net ni $ports} continue
    set ports [lsearch -all -inline -not -exact $ports $net]
    set ym [expr {($y1 + $y2) / 2.0}]
    pin $net m3 $x1 $ym $x2 [expr {$ym + 0.8}]
}

# vcn passes through the OTA unused; its pin stands alone
rect m3 -0.4 0.0 0.4 1.2
pin vcn m3 -0.4 0.2 0.4 1.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save ota
gds write ota.gds
puts "ota [box values]"
quit -noprompt
