# core.tcl: the drawn core of vicringmix (subcircuit `core` of cells/core.sp), from the kit's
# device generators. Run from the project's root by `make layout`:
#   LAYOUT_PY=$PYTHON_EXE magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core.gds (nothing under build/ is committed); the log keeps the lines
# below that start with "route".
#
# Floor plan (um, origin at the quad's centre; x east, y north), north to south:
#   LO pair Q1 (west) and Q2 (east), mirror images; ports LOBP LOE LOBN (north, TopMetal1),
#     LOCP (west) and LOCN (east) (TopMetal1)
#   gate bars: GA (TopMetal1) and GB (TopMetal2) over it, the full width; ports GA (west end)
#     and GB (east end)
#   quad: K rows of M1..M4 (one of each a row), a dummy at both ends of every row, p+ ring (VSS)
#     with a VSS fence (Metal2-5) on its north and south edges; RF straps (Metal3) west and east,
#     ports RFA (west) and RFB (east) on TopMetal2 on the centre line
#   rppd row: Rd R1 R2 R3 R4 Rd in its own p+ ring, feed buses north, VG bus south; port VG
#     (west, Metal2); IF straps (Metal3) run south across it to ports IFA and IFB (south edge)
# The quad and its gate and RF routing are point-symmetric about the origin (see "Quad" below):
# GA and GB each couple equally to RFA and RFB, so the LO reaches the RF port only in common
# mode. Drawn with the first cut's sizes the extraction gives 0.02 fF of residual imbalance,
# (GA-RFA - GB-RFA) - (GA-RFB - GB-RFB), from the bars and feeds north and south of the fence.
#
# 77 GHz routes, port to device, as drawn for the first cut's sizes (K = 4 instances of 2 x
# 2.5 um fingers, Nx = 8; the "route" lines of the log give them for any other size). C-only
# extraction gives their capacitance but no inductance, so the analog top carries their series L.
#   RFA, RFB    TopMetal2 2.0 um wide, 2.5 um from port to the strap's stack; Metal3 strap 2.0 um
#               wide, up to 6.5 um either way; Metal2 row tracks 0.37 um wide, up to 11.3 um
#   GA, GB      bar 2.0 um wide (GA TopMetal1, GB TopMetal2), 10.7 um from the west end to the GA
#               line and 7.2 um from the east end to a GB line (the other GB line 14.2 um); lines
#               (GA TopMetal1 1.64 um, GB TopMetal2 2.0 um wide) up to 17.9 um from the bar to the
#               farthest gate gap; Metal2 gap tracks 0.3 um wide, up to 2.6 um (GA), 6.1 um (GB)
#   LOCP, LOCN  TopMetal1 1.64 um wide, 4.7 um from port to the collector strip, then the strip
#               (TopMetal1 beside the emitter, stacked to the Metal1/Metal2 rail three times along
#               it) up to 7.5 um either way
#   LOBP, LOBN  TopMetal1 1.64 um wide, 2.5 um from port to the base stack, then Metal1 0.24 um
#               wide 5.4 um to the base rail and 14.9 um along the rail (the kit cell's Metal1)
#   LOE         TopMetal1 1.64 um wide, 4.7 um from port to the emitter bar; Metal4 bar 0.8 um
#               wide, 4.7 um to either emitter strip; Metal2 3.4 um on to the strip

# ---------------------------------------------------------------------------------------------
# Sizes: read from cells/core.sp, the one place they are set (LVS compares the two). A change of
# the ring's finger width, finger count or instance split there needs no edit here.
# ---------------------------------------------------------------------------------------------
proc fail {msg} { puts stderr "core.tcl: $msg"; exit 1 }

proc spice_um {v} {
    # 5u, 0.13u, 5e-6 -> um
    if {[regexp -nocase {^([-0-9.eE+]+)u$} $v -> n]} { return [expr {double($n)}] }
    return [expr {double($v) * 1e6}]
}

set sp [open cells/core.sp]
set ring {}      ;# device -> list of {w l ng}
set feeds {}     ;# {w l b} of each rppd
set npn_nx {}
while {[gets $sp line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*" || [string index $line 0] eq "."} continue
    set f [regexp -all -inline {\S+} $line]
    set p [dict create]
    foreach tok $f { if {[regexp {^([A-Za-z_]+)=(.+)$} $tok -> k v]} { dict set p [string tolower $k] $v } }
    if {[lsearch $f sg13_lv_nmos] >= 0 && [regexp {^XM([1-4])[a-z]*$} [lindex $f 0] -> dev]} {
        dict lappend ring $dev [list [spice_um [dict get $p w]] [spice_um [dict get $p l]] [dict get $p ng]]
    } elseif {[lsearch $f rppd] >= 0} {
        lappend feeds [list [spice_um [dict get $p w]] [spice_um [dict get $p l]] [dict get $p b]]
    } elseif {[lsearch $f npn13G2] >= 0} {
        lappend npn_nx [dict get $p nx]
    }
}
close $sp
if {[dict size $ring] != 4} { fail "cells/core.sp: expected ring devices XM1..XM4" }
set ring_k [llength [dict get $ring 1]]
lassign [lindex [dict get $ring 1] 0] ring_w ring_l ring_ng
foreach dev {1 2 3 4} {
    foreach inst [dict get $ring $dev] {
        if {$inst ne [list $ring_w $ring_l $ring_ng]} { fail "XM$dev: every ring instance must have one size" }
    }
    if {[llength [dict get $ring $dev]] != $ring_k} { fail "XM$dev: every device must have K instances" }
}
if {[llength $feeds] != 4 || [llength [lsort -unique $feeds]] != 1} { fail "cells/core.sp: expected four equal rppd" }
lassign [lindex $feeds 0] feed_w feed_l feed_b
if {$feed_b != 0} { fail "rppd b=$feed_b: the row is drawn straight (b = 0)" }
if {[llength $npn_nx] != 2 || [lindex $npn_nx 0] != [lindex $npn_nx 1]} { fail "cells/core.sp: expected Q1, Q2 of one Nx" }
set npn_nx [lindex $npn_nx 0]
set wf [expr {$ring_w / $ring_ng}]   ;# finger width
puts "core.tcl: ring 4 x $ring_k instances of w=$ring_w l=$ring_l ng=$ring_ng; rppd w=$feed_w l=$feed_l; npn13G2 Nx=$npn_nx"

# ---------------------------------------------------------------------------------------------
# Drawing helpers (um; every coordinate snapped to the 5 nm grid)
# ---------------------------------------------------------------------------------------------
proc gsnap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [gsnap [expr {min($x0,$x1)}]] [gsnap [expr {min($y0,$y1)}]] [gsnap [expr {max($x0,$x1)}]] [gsnap [expr {max($y0,$y1)}]]
    paint $layer
}
proc rectc {layer xc yc w h} { rect $layer [expr {$xc-$w/2.0}] [expr {$yc-$h/2.0}] [expr {$xc+$w/2.0}] [expr {$yc+$h/2.0}] }
# One via of Metal n to n+1 (n = 1..4): a cut area w x h with 0.05 um pads on both metals.
proc via {n xc yc {w 0.2} {h 0.2}} {
    rectc metal$n $xc $yc [expr {$w+0.1}] [expr {$h+0.1}]
    rectc metal[expr {$n+1}] $xc $yc [expr {$w+0.1}] [expr {$h+0.1}]
    rectc via$n $xc $yc $w $h
}
# A via stack from Metal `from` up to `to` (6 = TopMetal1, 7 = TopMetal2), centred at x y.
proc stack {xc yc from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n <= 4} {
            rectc metal$n $xc $yc 0.8 0.8
            rectc metal[expr {$n+1}] $xc $yc 0.8 0.8
            rectc via$n $xc $yc 0.62 0.62
        } elseif {$n == 5} {
            rectc metal5 $xc $yc 0.8 0.8
            rectc metal6 $xc $yc 1.64 1.64
            rectc via5 $xc $yc 0.62 0.62
        } else {
            rectc metal6 $xc $yc 1.9 1.9
            rectc metal7 $xc $yc 2.0 2.0
            rectc via6 $xc $yc 1.9 1.9
        }
    }
}
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [gsnap $x] [gsnap $y]
    identify $name
}
proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
# p+ substrate ring (VSS) of width 0.6 um: psd under a contact strip, Metal1 over all.
proc pring {x0 y0 x1 y1} {
    set w 0.6
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+$w}]  $x0 [expr {$y1-$w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0+$w}] $y1  [expr {$x1-$w}] $y0 $x1 $y1] {
        rect metal1 $a $b $c $d
        rect psd $a $b $c $d
        rect psc [expr {$a+0.17}] [expr {$b+0.17}] [expr {$c-0.17}] [expr {$d-0.17}]
    }
}

set root [pwd]
file mkdir build/layout
if {![info exists env(LAYOUT_PY)] || $env(LAYOUT_PY) eq ""} { fail "LAYOUT_PY (a Python with the klayout module) is not set" }
if {[catch {exec $env(LAYOUT_PY) layout/kit.py npn $npn_nx build/layout/npn.gds build/layout/npn_pins.tcl} msg]} {
    fail "the npn13G2 PCell failed: $msg"
}
source build/layout/npn_pins.tcl

gds readonly true
gds read build/layout/npn.gds
# the kit generators' cells (drawn into their own cells, placed below)
set wf [expr {$ring_w / $ring_ng}]
set mos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $wf l $ring_l nf $ring_ng guard 0 \
             conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
set res [magic::gencell_makecell sg13g2::rppd w $feed_w l $feed_l bar 0 guard 0 vias 0]
load core
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------
# Quad: K rows of the four devices. Every device sits once in each row, and the column orders
# come from a 4 x 4 Latin square, so each device's K instances have their centroid at the origin.
# The whole quad is point-symmetric: turned 180 degrees about the origin it maps M1 <-> M3 and
# M2 <-> M4, i.e. RFA <-> RFB and IFA <-> IFB with GA and GB each onto itself. Every gate
# structure (straps, tracks, stacks, lines) is drawn point-symmetric too, so GA, and GB, couple
# equally to RFA and to RFB: the LO reaches the RF port only in common mode, which the double
# balance rejects. (A first layout whose GA ran on the RFA side had 0.66 fF more GA-RFA than
# GB-RFA coupling, and the offset bench gave 41 mV of systematic IF offset from it: see the
# design failures.) Poly fingers run north-south, both gate ends contacted; each instance's
# even strips (the outer ones, and every second between) are its RF side, its odd strips its IF
# side.
# ---------------------------------------------------------------------------------------------
# device -> {RF IF gate}, as cells/core.sp wires them
set net(1) {RFA IFA GA}
set net(2) {RFA IFB GB}
set net(3) {RFB IFB GA}
set net(4) {RFB IFA GB}

if {$ring_k % 4} { fail "K = $ring_k: the point-symmetric common-centroid rows take K = 4, 8, 12 ... instances per device" }
if {$wf < 1.75} { fail "finger width $wf um: four Metal2 tracks over a row need at least 1.75 um" }
set sd_pitch [expr {$ring_l + 0.38}]                    ;# strip pitch of the generator
set wa [expr {$ring_ng * $sd_pitch + 0.30}]              ;# active width of one instance
set colp [gsnap [expr {$wa + 0.40}]]                     ;# column pitch
set rowp [gsnap [expr {$wf + 1.10}]]                     ;# row pitch (a gate gap between rows)
set g [expr {$wf / 2.0 + 0.22}]                          ;# gate strap centre above/below a row
set order {}
for {set b 0} {$b < $ring_k / 4} {incr b} { lappend order {1 2 3 4} {3 4 1 2} {4 3 2 1} {2 1 4 3} }

# Four S/D tracks (Metal2) over every row, bottom to top RFB IFB IFA RFA (the same in every row,
# which the half-turn maps onto itself with RFA <-> RFB, IFA <-> IFB).
set span [expr {$wf / 2.0 - 0.14}]
set tw [expr {min(0.5, floor(($wf - 0.28 - 3 * 0.24) / 4.0 * 100) / 100.0)}]
set tgap [expr {(2 * $span - 4 * $tw) / 3.0}]
set tracks {RFB IFB IFA RFA}
for {set i 0} {$i < 4} {incr i} { set ty([lindex $tracks $i]) [gsnap [expr {-$span + $tw / 2.0 + $i * ($tw + $tgap)}]] }

set ring_x [expr {2.5 * $colp + $wa / 2.0 + 0.8}]                ;# inner half-width of the p+ ring
set ring_y [expr {($ring_k - 1) / 2.0 * $rowp + $g + 0.15 + 0.8}] ;# inner half-height
set x_rf [expr {$ring_x + 0.6 + 1.85}]                           ;# RF straps (Metal3), west/east
set x_gb [expr {2 * $colp + 0.06}]                               ;# GB lines (TopMetal2), west and east
set x_if $colp                                                   ;# IF straps (Metal3)
# GA line (TopMetal1) on x = 0

set vias {}        ;# {net x y row} of every strip and gate via
for {set r 0} {$r < $ring_k} {incr r} {
    set yr [expr {($r - ($ring_k - 1) / 2.0) * $rowp}]
    set row [lindex $order $r]
    for {set j 0} {$j < 4} {incr j} {
        set dev [lindex $row $j]
        lassign $net($dev) nrf nif ngt
        set xj [expr {($j - 1.5) * $colp}]
        place $mos M${dev}_r${r} $xj $yr
        for {set k 0} {$k <= $ring_ng} {incr k} {
            set xs [expr {$xj + ($k - $ring_ng / 2.0) * $sd_pitch}]
            set n [expr {$k % 2 ? $nif : $nrf}]
            lappend vias [list $n $xs [expr {$yr + $ty($n)}] $r]
        }
        # gate: in the lower half GB through the top strap and GA through the bottom one; in the
        # upper half the other way round (the half-turn maps one half onto the other). GA then
        # takes the outermost gate tracks, beside the ring, and GB the middle gap, which evens
        # out GA's one line against GB's two.
        set up [expr {($ngt eq "GB") == ($r < $ring_k / 2)}]
        set ys [expr {$up ? $yr + $g : $yr - $g}]
        rectc metal1 $xj $ys 0.29 0.21
        lappend vias [list $ngt $xj $ys $r]
    }
    # dummies at both ends: every terminal on the ring (VSS); LVS drops them as shorted dummies
    foreach side {-1 1} {
        set xd [expr {$side * 2.5 * $colp}]
        place $mos DUM_r${r}_[expr {$side < 0 ? "w" : "e"}] $xd $yr
        set xin [expr {$xd - $side * ($ring_ng / 2.0 * $sd_pitch + 0.13)}]
        set xout [expr {$side * ($ring_x + 0.3)}]
        rect metal1 $xin [expr {$yr - 0.15}] $xout [expr {$yr + 0.15}]
        foreach ys [list [expr {$yr + $g}] [expr {$yr - $g}]] {
            rect metal1 [expr {$xd - $side * ($ring_ng / 2.0 * $sd_pitch)}] [expr {$ys - 0.105}] $xout [expr {$ys + 0.105}]
        }
    }
}
foreach v $vias { lassign $v n x y; rectc via1 $x $y 0.2 0.2 }

# Tracks. RF tracks (a row's outer ones) run the full width between the RF straps, gate tracks
# the full width between the GB lines, whatever their vias, so every gate track runs beside RFA
# and RFB over equal lengths. IF tracks (inner) span only their vias and strap.
proc span_of {n r} {
    global vias
    set xs {}
    foreach v $vias { lassign $v vn x y vr; if {$vn eq $n && $vr == $r} { lappend xs $x } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set longest(RF) 0
for {set r 0} {$r < $ring_k} {incr r} {
    set yr [expr {($r - ($ring_k - 1) / 2.0) * $rowp}]
    foreach n {RFA RFB IFA IFB} {
        lassign [span_of $n $r] xa xb
        set y [expr {$yr + $ty($n)}]
        switch $n {
            RFA { set longest(RF) [expr {max($longest(RF), $xb + $x_rf)}] }
            IFA { set xa [expr {min($xa, -$x_if) - 0.2}]; set xb [expr {max($xb, -$x_if) + 0.2}] }
            IFB { set xa [expr {min($xa, $x_if) - 0.2}]; set xb [expr {max($xb, $x_if) + 0.2}] }
        }
        if {[string match RF* $n]} { set xb [expr {$x_rf + 0.3}]; set xa [expr {-$xb}] }
        rect metal2 $xa [expr {$y - $tw/2.0}] $xb [expr {$y + $tw/2.0}]
        switch $n {
            RFA { via 2 [expr {-$x_rf}] $y 0.4 0.2 }
            RFB { via 2 $x_rf $y 0.4 0.2 }
            IFA { via 2 [expr {-$x_if}] $y 0.2 0.2 }
            IFB { via 2 $x_if $y 0.2 0.2 }
        }
    }
}
# Gate gaps j = 0..K (gap j lies between rows j-1 and j): the lower track takes row j-1's top
# straps, the upper one row j's bottom straps. GA tracks stack up to the GA line on x = 0, GB
# tracks to both GB lines (x = -x_gb and +x_gb).
set gate_ys(GA) {}; set gate_ys(GB) {}; set glen(GA) 0; set glen(GB) 0
for {set j 0} {$j <= $ring_k} {incr j} {
    set ylo [expr {($j - 1 - ($ring_k - 1) / 2.0) * $rowp + $g}]
    set yhi [expr {($j - ($ring_k - 1) / 2.0) * $rowp - $g}]
    set lo [expr {$j > 0 ? ($j - 1 < $ring_k / 2 ? "GB" : "GA") : ""}]
    set hi [expr {$j < $ring_k ? ($j < $ring_k / 2 ? "GA" : "GB") : ""}]
    set xw [expr {$x_gb + 0.6}]
    foreach n [list $lo $hi] y [list $ylo $yhi] {
        if {$n eq ""} continue
        rect metal2 [expr {-$xw}] [expr {$y - 0.15}] $xw [expr {$y + 0.15}]
        rectc via2 [expr {$n eq "GA" ? 0 : ($y > 0 ? $x_gb : -$x_gb)}] $y 0.62 0.2
    }
    # stacks from Metal3 to the lines, one for each track (the two GB tracks of the middle gap
    # go to opposite lines, which keeps them point-symmetric)
    foreach n [list $lo $hi] y [list $ylo $yhi] {
        if {$n eq ""} continue
        # GB: north of the centre to the east line, south of it to the west line (point-symmetric)
        set xst [expr {$n eq "GA" ? 0 : ($y > 0 ? $x_gb : -$x_gb)}]
        if {$n eq "GA"} { stack 0 $y 3 6 } else { stack $xst $y 3 7 }
        foreach v $vias {
            lassign $v vn vx vy
            if {$vn eq $n && abs($vy - $y) < 0.01} { set glen($n) [expr {max($glen($n), abs($vx - $xst))}] }
        }
        lappend gate_ys($n) $y
    }
}
# GB stacks that follow each other closer than TopMetal1's spacing on one line share one
# TopMetal1 strip (it happens for short rows; the line itself is TopMetal2)
foreach s {-1 1} {
    set ys {}
    foreach y $gate_ys(GB) { if {($y > 0) == ($s > 0)} { lappend ys $y } }
    set ys [lsort -real $ys]
    for {set i 1} {$i < [llength $ys]} {incr i} {
        set ya [lindex $ys [expr {$i - 1}]]; set yb [lindex $ys $i]
        if {$yb - $ya - 1.9 < 1.64} { rect metal6 [expr {$s * $x_gb - 0.95}] $ya [expr {$s * $x_gb + 0.95}] $yb }
    }
}
pring [expr {-$ring_x - 0.6}] [expr {-$ring_y - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_y + 0.6}]
set quad_top [expr {$ring_y + 0.6}]
set quad_bot [expr {-$quad_top}]
# VSS fence over the ring's north and south edges (Metal2 to Metal5 on the ring's Metal1): it
# screens the quad's RF tracks from the gate bars north of it and the feed buses south of it,
# which are not point-symmetric. The IF straps (Metal3) pass the south fence through gaps.
foreach y [list [expr {$ring_y + 0.3}] [expr {-$ring_y - 0.3}]] {
    set xa [expr {-$ring_x - 0.3}]; set xb [expr {$ring_x + 0.3}]
    rect metal2 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    rectc via1 0 $y [expr {$xb - $xa - 0.2}] 0.2
    set pieces [list [list $xa $xb]]
    if {$y < 0} {
        set pieces [list [list $xa [expr {-$x_if - 0.6}]] [list [expr {-$x_if + 0.6}] [expr {$x_if - 0.6}]] [list [expr {$x_if + 0.6}] $xb]]
    }
    foreach pc $pieces {
        lassign $pc a b
        for {set n 3} {$n <= 5} {incr n} { rect metal$n $a [expr {$y - 0.25}] $b [expr {$y + 0.25}] }
        for {set n 2} {$n <= 4} {incr n} { rectc via$n [expr {($a + $b) / 2.0}] $y [expr {$b - $a - 0.2}] 0.2 }
    }
}
set ytrk_hi [expr {($ring_k - 1) / 2.0 * $rowp + $span}]
# RF straps (Metal3, 2 um wide) with the stack to TopMetal2 on the quad's centre line
foreach s {-1 1} {
    rect metal3 [expr {$s * $x_rf - 1.0}] [expr {-$ytrk_hi - 0.1}] [expr {$s * $x_rf + 1.0}] [expr {$ytrk_hi + 0.1}]
    stack [expr {$s * $x_rf}] 0 3 7
}

# Gate lines, point-symmetric: GA's on x = 0 (TopMetal1), GB's on x = -x_gb and +x_gb (TopMetal2,
# higher, so that GB's two lines load it about as much as GA's one), each reaching as far north
# as south of the quad. North of the quad they join the gate bars: GA's (TopMetal1) and GB's
# (TopMetal2) over it, both the full width (mirror images of themselves about x = 0); GA's port
# is its bar's west end, GB's the east end. South of the quad they reach the rppd feed buses.
set y_bar [expr {$quad_top + 2.6}]                       ;# GA bar (TopMetal1) and GB bar (TopMetal2)
set y_fa [expr {-$y_bar - 0.2}]                          ;# GA feed bus (Metal2), south of the quad
set y_fb [expr {$y_fa + 0.7}]                            ;# GB feed bus (Metal2)
rect metal6 -0.82 [expr {$y_fa - 0.82}] 0.82 $y_bar
foreach s {-1 1} {
    rect metal7 [expr {$s * $x_gb - 1.0}] [expr {$y_fb - 1.0}] [expr {$s * $x_gb + 1.0}] $y_bar
}

# ---------------------------------------------------------------------------------------------
# rppd gate feeds, south of the quad: Rd R1 R2 R3 R4 Rd in one row, the GA/GB ends towards the
# quad, the VG ends away from it. R1, R3 feed GA and R2, R4 feed GB (cells/core.sp order).
# Dummies: both ends on the ring (VSS).
# ---------------------------------------------------------------------------------------------
set resp [gsnap [expr {$feed_w + 1.1}]]                  ;# resistor pitch
set pad_off [expr {$feed_l / 2.0 + 0.24}]                ;# end contact centre from the middle
set y_rc [expr {$y_fa - 0.9 - $pad_off}]                 ;# resistor centre
set y_vg [expr {$y_rc - $pad_off}]                       ;# VG bus over the far ends
set rppd_bot [expr {$y_rc - $feed_l / 2.0 - 0.61 - 0.8 - 0.6}]
set feed_net {GA GB GA GB}
set vg_feeds {1 2 3 4}          ;# the rppd whose VG end the VG bus takes
for {set i 0} {$i < 6} {incr i} {
    set x [expr {($i - 2.5) * $resp}]
    if {$i == 0 || $i == 5} {
        place $res RDUM_[expr {$i ? "e" : "w"}] $x $y_rc
        set xout [expr {$x < 0 ? -$ring_x - 0.3 : $ring_x + 0.3}]
        foreach y [list [expr {$y_rc - $pad_off}] [expr {$y_rc + $pad_off}]] {
            rect metal1 $x [expr {$y - 0.145}] $xout [expr {$y + 0.145}]
        }
        continue
    }
    place $res R$i $x $y_rc
    set yb [expr {[lindex $feed_net [expr {$i-1}]] eq "GA" ? $y_fa : $y_fb}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_rc + $pad_off}] [expr {$x + 0.13}] [expr {$yb + 0.15}]
    via 1 $x $yb
    if {[lsearch $vg_feeds $i] >= 0} { via 1 $x $y_vg }
}
# feed buses to the gate lines: GA from R1 to R3 across x = 0, GB across both GB lines
rect metal2 [expr {-1.5 * $resp - 0.15}] [expr {$y_fa - 0.15}] [expr {0.5 * $resp + 0.15}] [expr {$y_fa + 0.15}]
rectc via2 0 $y_fa 0.62 0.2
stack 0 $y_fa 3 6
rect metal2 [expr {-$x_gb - 0.4}] [expr {$y_fb - 0.15}] [expr {$x_gb + 0.4}] [expr {$y_fb + 0.15}]
foreach s {-1 1} { rectc via2 [expr {$s * $x_gb}] $y_fb 0.62 0.2; stack [expr {$s * $x_gb}] $y_fb 3 7 }
pring [expr {-$ring_x - 0.6}] $rppd_bot [expr {$ring_x + 0.6}] [expr {$quad_bot + 0.6}]
# IF straps (Metal3) from the highest row's IF track south to the south edge
set south [expr {$rppd_bot - 1.5}]
foreach s {-1 1} {
    rect metal3 [expr {$s * $x_if - 0.25}] $south [expr {$s * $x_if + 0.25}] [expr {$ytrk_hi + 0.1}]
}

# ---------------------------------------------------------------------------------------------
# LO pair, north of the gate bars: Q1 west, Q2 east (mirror images about x = 0), long axis
# north-south with the terminals' ends north, collector rails outside, base rails inside; the
# kit's npn13G2 PCell. Collector rails doubled in Metal2 and tapped along their length into a
# TopMetal1 strip; the bases and the joined emitters leave north.
# ---------------------------------------------------------------------------------------------
lassign $npn_bbox nbx0 nby0 nbx1 nby1
lassign $npn_pin(C) cx0 cy0 cx1 cy1
lassign $npn_pin(B) bx0 by0 bx1 by1
lassign $npn_pin(E) ex0 ey0 ex1 ey1
# Q1 in Magic orientation 90h: cell (x, y) -> (xq - y, yq - x); Q2 in 90 is its mirror image
set x_bstack -3.3                                   ;# base stacks' x (TopMetal1 clear of LOE)
set bmid [expr {-($by0 + $by1) / 2.0}]              ;# base rail centre, x offset from xq
set xq [expr {min($x_bstack - $bmid - 0.3, $nby0 - 0.6)}]
set yq [expr {$y_bar + 1.0 + 1.64 + 0.8 + $nbx1}]   ;# device's far (south) end clear of the bars
place $npn_cell Q1 $xq $yq 90h
place $npn_cell Q2 [expr {-$xq}] $yq 90
set rail_n [expr {$yq - $bx0}]                      ;# north end of the rails
set rail_s [expr {$yq - $bx1}]
set y_e [expr {$yq - $nbx0 + 0.8}]                  ;# emitter bar (Metal4)
set y_b [expr {$y_e + 2.2}]                         ;# base stacks
set north [expr {$y_b + 2.5}]
set x_c [expr {$xq - ($cy0 + $cy1) / 2.0}]          ;# collector rail centre (Q1)
set lo_len [expr {$rail_n - $rail_s}]
foreach m {1 -1} {
    # m = 1: Q1 (west), m = -1: its mirror image Q2 (east)
    # collector: Metal2 over the rail, via1 along it, stacks into a TopMetal1 strip that lies
    # outside the emitter strip (no TopMetal1 over the emitter: less collector-emitter C)
    set xc [expr {$m * $x_c}]
    rect metal2 [expr {$xc - 0.22}] $rail_s [expr {$xc + 0.22}] $rail_n
    rectc via1 $xc [expr {($rail_s + $rail_n) / 2.0}] 0.2 [expr {$lo_len - 0.3}]
    foreach f {0.15 0.5 0.85} {
        set y [expr {$rail_s + $f * $lo_len}]
        rectc metal2 $xc $y 0.3 0.8
        rectc via2 $xc $y 0.2 0.62
        stack [expr {$xc - $m * 0.25}] $y 3 6
    }
    rect metal6 [expr {$xc - $m * 0.45 - 0.82}] $rail_s [expr {$xc - $m * 0.45 + 0.82}] $rail_n
    # base: the kit's Metal1 rail alone along the device (a Metal2 over it beside the emitter
    # strip added 5 fF of base-emitter C), on north in Metal1 and across to the base stack
    set xb [expr {$m * ($xq - ($by0 + $by1) / 2.0)}]
    set xbs [expr {$m * $x_bstack}]
    rect metal1 [expr {$xb - 0.12}] [expr {$rail_n - 0.3}] [expr {$xb + 0.12}] [expr {$y_b + 0.4}]
    rect metal1 $xb [expr {$y_b - 0.4}] $xbs [expr {$y_b + 0.4}]
    stack $xbs $y_b 1 6
    # emitter: Metal2 strip on north to the emitter bar
    set xe0 [expr {$m * ($xq - $ey1)}]
    set xe1 [expr {$m * ($xq - $ey0)}]
    rect metal2 $xe0 [expr {$yq - $ex0 - 0.2}] $xe1 [expr {$y_e + 0.45}]
    set xe($m) [expr {($xe0 + $xe1) / 2.0}]
    rectc metal2 $xe($m) $y_e 0.72 0.72
    rectc via2 $xe($m) $y_e 0.62 0.62
    rectc metal3 $xe($m) $y_e 0.8 0.8
    via 3 $xe($m) $y_e 0.62 0.62
}
rect metal4 [expr {$xe(1) - 0.4}] [expr {$y_e - 0.4}] [expr {$xe(-1) + 0.4}] [expr {$y_e + 0.4}]
stack 0 $y_e 4 6

# ---------------------------------------------------------------------------------------------
# Ports, labelled on metal in this (top) cell
# ---------------------------------------------------------------------------------------------
set west [expr {-max($x_rf + 2.5, -$xq + 4.0, $ring_x + 2.0)}]
set east [expr {-$west}]
# gate bars, the full width: GA (TopMetal1) labelled west, GB (TopMetal2) labelled east
rect metal6 $west [expr {$y_bar - 1.0}] $east [expr {$y_bar + 1.0}]
rect metal7 $west [expr {$y_bar - 1.0}] $east [expr {$y_bar + 1.0}]
port_label GA metal6 $west [expr {$y_bar - 1.0}] [expr {$west + 1.0}] [expr {$y_bar + 1.0}]
port_label GB metal7 [expr {$east - 1.0}] [expr {$y_bar - 1.0}] $east [expr {$y_bar + 1.0}]
foreach s {-1 1} rf {RFA RFB} lc {LOCP LOCN} lb {LOBP LOBN} {
    set edge [expr {$s < 0 ? $west : $east}]
    # RF: TopMetal2 from the strap's stack to the edge, on the centre line
    rect metal7 [expr {$s * $x_rf}] -1.0 $edge 1.0
    port_label $rf metal7 [expr {$edge - $s * 1.0}] -1.0 $edge 1.0
    # collector: TopMetal1 from the strip's middle to the edge
    set ym [expr {($rail_s + $rail_n) / 2.0}]
    rect metal6 [expr {-$s * $x_c}] [expr {$ym - 0.82}] $edge [expr {$ym + 0.82}]
    port_label $lc metal6 [expr {$edge - $s * 1.0}] [expr {$ym - 0.82}] $edge [expr {$ym + 0.82}]
    # base: TopMetal1 from the base stack north to the edge
    set xbs [expr {-$s * $x_bstack}]
    rect metal6 [expr {$xbs - 0.82}] $y_b [expr {$xbs + 0.82}] $north
    port_label $lb metal6 [expr {$xbs - 0.82}] [expr {$north - 1.0}] [expr {$xbs + 0.82}] $north
}
rect metal6 -0.82 $y_e 0.82 $north
port_label LOE metal6 -0.82 [expr {$north - 1.0}] 0.82 $north
foreach s {-1 1} n {IFA IFB} {
    port_label $n metal3 [expr {$s * $x_if - 0.25}] $south [expr {$s * $x_if + 0.25}] [expr {$south + 0.5}]
}
rect metal2 $west [expr {$y_vg - 0.15}] [expr {1.5 * $resp + 0.15}] [expr {$y_vg + 0.15}]
port_label VG metal2 $west [expr {$y_vg - 0.15}] [expr {$west + 1.0}] [expr {$y_vg + 0.15}]
port_label VSS metal1 [expr {-$ring_x - 0.6}] -0.5 [expr {-$ring_x}] 0.5

# ---------------------------------------------------------------------------------------------
# 77 GHz routes, port to device (drawn lengths), for the analog top's series L
# ---------------------------------------------------------------------------------------------
set fmt {%.1f}
set gmax [expr {-[tcl::mathfunc::min {*}$gate_ys(GA) {*}$gate_ys(GB)]}]
puts "route RFA/RFB: TopMetal2 [format $fmt [expr {abs($west) - $x_rf}]] um port to the strap's stack; Metal3 strap up to [format $fmt $ytrk_hi] um either way; Metal2 row tracks up to [format $fmt $longest(RF)] um"
puts "route GA/GB: bar (GA TopMetal1, GB TopMetal2) [format $fmt [expr {abs($west)}]] um port to the GA line, [format $fmt [expr {abs($west) - $x_gb}]] um to the GB lines; lines (GA TopMetal1, GB TopMetal2) from the bar up to [format $fmt [expr {$y_bar + $gmax}]] um to the farthest gate gap; Metal2 gap tracks up to [format $fmt $glen(GA)] um (GA), [format $fmt $glen(GB)] um (GB)"
puts "route LOCP/LOCN: TopMetal1 [format $fmt [expr {abs($west) + $x_c}]] um port to the collector strip; strip up to [format $fmt [expr {$lo_len / 2.0}]] um either way"
puts "route LOBP/LOBN: TopMetal1 [format $fmt [expr {$north - $y_b}]] um port to the base stack; Metal1 [format $fmt [expr {$y_b - $rail_n}]] um to the rail, [format $fmt $lo_len] um along it (the kit cell's rail)"
puts "route LOE: TopMetal1 [format $fmt [expr {$north - $y_e}]] um port to the emitter bar; Metal4 bar [format $fmt [expr {abs($xe(1))}]] um to each emitter; Metal2 [format $fmt [expr {$y_e - ($yq - $ex0)}]] um to the strip"
puts "core.tcl: core is [format %.2f [expr {$east - $west}]] x [format %.2f [expr {$north - $south}]] um"

# ---------------------------------------------------------------------------------------------
# The core's own routes as the analog top carries them (XLK_*: series L and R outside the C-only
# extraction), from the geometry above, into build/layout/core_routes.txt, which
# layout/floorplan_check.py compares with cells/vicringmix.sp. Where a route feeds several taps
# along its length, its length is the current-weighted one: the sum over the segments between
# taps of segment length x (segment current / port current)^2, each tap drawing an equal share
# (the same stored energy as the distributed route); parallel branches count the same way.
# ---------------------------------------------------------------------------------------------
# wl FEED TAPS FRAC: a line fed at coordinate FEED that carries FRAC of the port's current to the
# taps at coordinates TAPS (an equal share each), on either side of the feed
proc wl {feed taps {frac 1.0}} {
    set n [llength $taps]
    set sum 0.0
    foreach side {1 -1} {
        set d {}
        foreach t $taps { if {($t - $feed) * $side > 0 || ($side > 0 && $t == $feed)} { lappend d [expr {abs($t - $feed)}] } }
        set d [lsort -real $d]
        set prev 0.0
        set left [llength $d]
        foreach x $d {
            set sum [expr {$sum + ($x - $prev) * pow($frac * $left / double($n), 2)}]
            set prev $x
            incr left -1
        }
    }
    return $sum
}
proc xs_of {n r} {
    global vias
    set xs {}
    foreach v $vias { lassign $v vn x y vr; if {$vn eq $n && $vr == $r} { lappend xs $x } }
    return $xs
}
set croutes {}
proc croute {name len w lay} { global croutes; lappend croutes [format "wire %s len=%.4f w=%.4f lay=%d" $name $len $w $lay] }
# RF: port to the strap's stack; the strap fed at y = 0, a tap at each row's RF track; each row
# track fed at the strap, carrying 1/K, a tap at each of its RF vias
set rows {}
for {set r 0} {$r < $ring_k} {incr r} { lappend rows [expr {($r - ($ring_k - 1) / 2.0) * $rowp}] }
set taps {}; foreach yr $rows { lappend taps [expr {$yr + $ty(RFA)}] }
set rf3 0.0
for {set r 0} {$r < $ring_k} {incr r} { set rf3 [expr {$rf3 + [wl [expr {-$x_rf}] [xs_of RFA $r] [expr {1.0 / $ring_k}]]}] }
croute XLK_RFA [expr {abs($west) - $x_rf}] 2.0 7
croute XLK_RFA_2 [wl 0 $taps] 2.0 3
croute XLK_RFA_3 $rf3 $tw 2
set taps {}; foreach yr $rows { lappend taps [expr {$yr + $ty(RFB)}] }
set rf3 0.0
for {set r 0} {$r < $ring_k} {incr r} { set rf3 [expr {$rf3 + [wl $x_rf [xs_of RFB $r] [expr {1.0 / $ring_k}]]}] }
croute XLK_RFB [expr {$east - $x_rf}] 2.0 7
croute XLK_RFB_2 [wl 0 $taps] 2.0 3
croute XLK_RFB_3 $rf3 $tw 2
# LO pair bases: TopMetal1 port to the base stack; Metal1 to the rail and the rail fed at its end
foreach n {LOBP LOBN} {
    croute XLK_$n [expr {$north - $y_b}] 1.64 6
    croute XLK_${n}_2 [expr {$y_b - $rail_n + $lo_len / 3.0}] 0.24 1
}
# LO pair collectors: TopMetal1 port to the strip, then the strip fed at its middle, three taps
set ym [expr {($rail_s + $rail_n) / 2.0}]
set taps {}; foreach f {0.15 0.5 0.85} { lappend taps [expr {$rail_s + $f * $lo_len}] }
foreach n {LOCP LOCN} { croute XLK_$n [expr {abs($west) + $x_c + [wl $ym $taps]}] 1.64 6 }
# GA: bar from the west end to the GA line (x = 0); the line fed at the bar, a tap at each GA
# gap track; each gap track fed at its stack (x = 0), carrying its share, a tap at each gate via
set nga [llength $gate_ys(GA)]
set ga3 0.0
foreach y $gate_ys(GA) {
    set xs {}; foreach v $vias { lassign $v vn vx vy; if {$vn eq "GA" && abs($vy - $y) < 0.01} { lappend xs $vx } }
    set ga3 [expr {$ga3 + [wl 0 $xs [expr {1.0 / $nga}]]}]
}
croute XLK_GA [expr {abs($west)}] 2.0 6
croute XLK_GA_2 [wl $y_bar $gate_ys(GA)] 1.64 6
croute XLK_GA_3 $ga3 0.3 2
# GB: bar from the east end to the east line, on to the west line (carrying the west line's
# share); each line fed at the bar, a tap at each of its gap tracks; each gap track fed at its
# stack on its line, a tap at each gate via
set ngb [llength $gate_ys(GB)]
set ye {}; set yw {}
foreach y $gate_ys(GB) { if {$y > 0} { lappend ye $y } else { lappend yw $y } }
set fe [expr {[llength $ye] / double($ngb)}]; set fw [expr {[llength $yw] / double($ngb)}]
set gb1 [expr {($east - $x_gb) + 2 * $x_gb * $fw * $fw + [wl $y_bar $ye $fe] + [wl $y_bar $yw $fw]}]
set gb2 0.0
foreach y $gate_ys(GB) {
    set xst [expr {$y > 0 ? $x_gb : -$x_gb}]
    set xs {}; foreach v $vias { lassign $v vn vx vy; if {$vn eq "GB" && abs($vy - $y) < 0.01} { lappend xs $vx } }
    set gb2 [expr {$gb2 + [wl $xst $xs [expr {1.0 / $ngb}]]}]
}
croute XLK_GB $gb1 2.0 7
croute XLK_GB_2 $gb2 0.3 2
# LOE: TopMetal1 port to the emitter bar; the Metal4 bar, two branches to the emitter strips;
# Metal2 on to each strip and the strip, fed at its end (two branches, half the current each)
set e3 [expr {$y_e - ($yq - $ex0)}]
croute XLK_LOE [expr {$north - $y_e}] 1.64 6
croute XLK_LOE_2 [wl 0 [list $xe(1) $xe(-1)]] 0.8 4
croute XLK_LOE_3 [expr {2 * ($e3 + $lo_len / 3.0) * 0.25}] [expr {$ey1 - $ey0}] 2
# IF: the row tracks, each fed at the strap, a tap at each of its IF vias; the strap fed at the
# south edge, a tap at each row's IF track
foreach n {IFA IFB} s {-1 1} {
    set if1 0.0; set taps {}
    for {set r 0} {$r < $ring_k} {incr r} {
        set if1 [expr {$if1 + [wl [expr {$s * $x_if}] [xs_of $n $r] [expr {1.0 / $ring_k}]]}]
        lappend taps [expr {[lindex $rows $r] + $ty($n)}]
    }
    croute XLK_$n $if1 $tw 2
    croute XLK_${n}_2 [wl $south $taps] 0.5 3
}
# VG: the Metal2 bus from the west edge over the far ends of the rppd it takes
set taps {}; foreach i $vg_feeds { lappend taps [expr {($i - 2.5) * $resp}] }
croute XLK_VG [wl $west $taps] 0.3 2
set f [open build/layout/core_routes.txt w]
puts $f "# the core's own routes (XLK_* of cells/vicringmix.sp), written by layout/core.tcl"
foreach l $croutes { puts $f $l }
close $f
puts "core.tcl: wrote build/layout/core_routes.txt ([llength $croutes] routes)"

# ---------------------------------------------------------------------------------------------
load core
select top cell
gds write build/layout/core.gds
if {[catch {exec $env(LAYOUT_PY) layout/kit.py extblock build/layout/core.gds} msg]} { fail "EXTBlock: $msg" }
puts $msg
puts "core.tcl: wrote build/layout/core.gds"
exit 0
