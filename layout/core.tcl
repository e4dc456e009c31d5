# core.tcl: the drawn core of vicringmix (subcircuit `core` of cells/core.sp), from the kit's
# device generators. Run from the project's root by `make layout`:
#   LAYOUT_PY=$PYTHON_EXE magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core.gds (nothing under build/ is committed).
#
# Floor plan (um, origin at the quad's centre; x east, y north):
#   north  IFA IFB (Metal3)          rppd row: Rd R1 R2 R3 R4 Rd, VG bus at the far ends
#   west   RFA (TopMetal2, y = 0)    quad: K rows of the four devices M1..M4, common centroid,
#          GA  (TopMetal1, y = -P)         a dummy at each end of every row, p+ ring (VSS)
#          LOCP (TopMetal1)          LO pair: Q1 (west) and Q2 (east), mirror images about x = 0
#          VG  (Metal2)
#   south  LOBP LOE LOBN (TopMetal1); east mirrors west: RFB, GB, LOCN.
# The layout is a mirror image about x = 0 that swaps RFA/RFB, GA/GB, LOBP/LOBN, LOCP/LOCN
# (the ring's own symmetry maps M1 <-> M4 and M2 <-> M3 under it); only the IF straps and the
# VG bus are not mirrored (DC and IF).
#
# 77 GHz routes, port to device (drawn lengths; C-only extraction gives their C, not their L,
# so the analog top carries the series L). Figures for today's sizes (K = 4, 2 x 2.5 um fingers,
# Nx = 8); the script prints them again for any other size ("route" lines of its log).
#   RFA, RFB  TopMetal2 5.2 um (port to the stack at the strap), Metal3 strap 2.0 um wide up to
#             5.6 um either way, Metal2 row tracks 0.37 um wide up to 11.0 um to the farthest strip
#   GA, GB    TopMetal1 1.64 um wide, 8.2 um from port to the line over the quad, along the line up
#             to 11.1 um to the farthest gate gap, Metal2 gap tracks 0.3 um wide up to 6.1 um
#   LOCP, LOCN  TopMetal1 1.64 um wide, 2.8 um from port to the collector strip, then along the
#             strip (TopMetal1 over the Metal1/Metal2 rail) up to 7.5 um either way
#   LOBP, LOBN  TopMetal1 1.64 um wide 3.7 um from port to the base stack, then the Metal2 strip
#             over the Metal1 base rail, 2.8 um to the rail's end and 14.9 um along it
#   LOE       TopMetal1 1.64 um wide 3.7 um from port to the emitter bar, Metal4 bar 0.8 um wide
#             4.6 um to either emitter strip, Metal2 emitter extension 1.6 um, then the strip
# (The log's "route" lines are the figures of the run; the lines above were copied from one.)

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
if {$ring_k % 2} { fail "K = $ring_k: the common-centroid rows need an even number of instances per device" }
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
            rectc metal6 $xc $yc 2.2 2.2
            rectc metal7 $xc $yc 2.2 2.2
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
# Quad: K rows; each row holds one instance of every device, so each device's K instances have
# their centroid at the origin (rows come in blocks whose column order is mirrored: see
# row_order). Poly fingers vertical, both gate ends contacted. Every instance's outer strips
# (even strips, the kit generator's drains) are its RF side and its inner strips its IF side.
# ---------------------------------------------------------------------------------------------
# device -> {RF IF gate}, as cells/core.sp wires them
set net(1) {RFA IFA GA}
set net(2) {RFA IFB GB}
set net(3) {RFB IFB GA}
set net(4) {RFB IFA GB}

if {$wf < 1.75} { fail "finger width $wf um: four Metal2 tracks over a row need at least 1.75 um" }
set sd_pitch [expr {$ring_l + 0.38}]                   ;# strip pitch of the generator
set wa [expr {$ring_ng * $sd_pitch + 0.30}]             ;# active width of one instance
set colp [gsnap [expr {$wa + 0.40}]]                     ;# column pitch
set rowp [gsnap [expr {$wf + 1.10}]]                     ;# row pitch (gate gap between rows)
set g [expr {$wf / 2.0 + 0.22}]                         ;# gate strap centre above/below a row


# Column order of each row: blocks of 4 rows (a 4 x 4 Latin square, point-symmetric) and, for
# K = 2 mod 4, one block of 2 rows; every device then sits once in each row and its column
# centroid is the array's centre.
set order {}
set left $ring_k
while {$left > 0} {
    if {$left >= 4} {
        lappend order {1 2 3 4} {3 4 1 2} {4 3 2 1} {2 1 4 3}
        incr left -4
    } else {
        lappend order {1 2 3 4} {4 3 2 1}
        incr left -2
    }
}
# Four S/D tracks over each row (Metal2), inside the gate tracks' clearance.
set span [expr {$wf / 2.0 - 0.14}]
set tw [expr {min(0.5, floor(($wf - 0.28 - 3 * 0.24) / 4.0 * 100) / 100.0)}]
set tgap [expr {(2 * $span - 4 * $tw) / 3.0}]
for {set i 0} {$i < 4} {incr i} { set ty($i) [gsnap [expr {-$span + $tw / 2.0 + $i * ($tw + $tgap)}]] }

set ring_x [expr {2.5 * $colp + $wa / 2.0 + 0.8}]              ;# inner half-width of the p+ ring
set ring_y [expr {($ring_k - 1) / 2.0 * $rowp + $g + 0.15 + 0.8}] ;# inner half-height
set x_rf [expr {$ring_x + 0.6 + 1.4}]                           ;# RF straps (Metal3), east/west
set x_g [expr {2 * $colp}]                                      ;# GA/GB lines (TopMetal1)
set x_if [expr {$colp}]                                         ;# IF straps (Metal3)

set vias {}        ;# {net x y} of every strip and gate via
for {set r 0} {$r < $ring_k} {incr r} {
    set yr [expr {($r - ($ring_k - 1) / 2.0) * $rowp}]
    set row [lindex $order $r]
    # track of each net in this row (rows alternate so RFA and RFB, IFA and IFB share out the
    # outer and inner tracks)
    if {$r % 2 == 0} { set tracks {RFB IFB IFA RFA} } else { set tracks {RFA IFA IFB RFB} }
    foreach n {RFA RFB IFA IFB} { set trk($n) [expr {$yr + $ty([lsearch $tracks $n])}] }
    for {set j 0} {$j < 4} {incr j} {
        set dev [lindex $row $j]
        lassign $net($dev) nrf nif ngt
        set xj [expr {($j - 1.5) * $colp}]
        place $mos M${dev}_r${r} $xj $yr
        for {set k 0} {$k <= $ring_ng} {incr k} {
            set xs [expr {$xj + ($k - $ring_ng / 2.0) * $sd_pitch}]
            set n [expr {$k % 2 ? $nif : $nrf}]
            lappend vias [list $n $xs $trk($n) $r]
        }
        # gate: GA devices through the top strap, GB devices through the bottom strap
        set ys [expr {$ngt eq "GA" ? $yr + $g : $yr - $g}]
        rectc metal1 $xj $ys 0.29 0.21
        lappend vias [list $ngt $xj $ys $r]
    }
    # dummies at both ends: every terminal on the ring (VSS); dropped by LVS as shorted dummies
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

# Tracks: the RF tracks (a row's outer ones) run the full width between the RF straps and the
# gate tracks the full width between the GA and GB lines, whatever their vias, so each gate
# track runs beside RFA and RFB over equal lengths (no LO-to-RF imbalance from the routing).
# The IF tracks (inner) span only their vias and strap, to keep the RF-IF coupling small.
proc span_of {n r} {
    global vias
    set xs {}
    foreach v $vias { lassign $v vn x y vr; if {$vn eq $n && $vr == $r} { lappend xs $x; set yn $y } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yn]
}
set longest(RF) 0; set longest(G) 0
for {set r 0} {$r < $ring_k} {incr r} {
    foreach n {RFA RFB IFA IFB GA GB} {
        lassign [span_of $n $r] xa xb y
        switch -glob $n {
            G* { set h 0.3; set xb [expr {$x_g + 0.6}]; set xa [expr {-$xb}] }
            RF* { set h $tw; set xb [expr {$x_rf + 0.3}]; set xa [expr {-$xb}] }
            IFA { set h $tw; set xa [expr {min($xa, -$x_if) - 0.2}]; set xb [expr {max($xb, -$x_if) + 0.2}] }
            IFB { set h $tw; set xa [expr {min($xa, $x_if) - 0.2}]; set xb [expr {max($xb, $x_if) + 0.2}] }
        }
        rect metal2 $xa [expr {$y - $h/2.0}] $xb [expr {$y + $h/2.0}]
        switch $n {
            RFA { via 2 [expr {-$x_rf}] $y 0.4 0.2; set longest(RF) [expr {max($longest(RF), [lindex [span_of RFA $r] 1] + $x_rf)}] }
            RFB { via 2 $x_rf $y 0.4 0.2 }
            IFA { via 2 [expr {-$x_if}] $y 0.2 0.2 }
            IFB { via 2 $x_if $y 0.2 0.2 }
            GA  { rectc via2 [expr {-$x_g}] $y 0.62 0.2; stack [expr {-$x_g}] $y 3 6
                  set longest(G) [expr {max($longest(G), [lindex [span_of GA $r] 1] + $x_g)}] }
            GB  { rectc via2 $x_g $y 0.62 0.2; stack $x_g $y 3 6 }
        }
    }
}
pring [expr {-$ring_x - 0.6}] [expr {-$ring_y - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_y + 0.6}]
set quad_top [expr {$ring_y + 0.6}]
set quad_bot [expr {-$ring_y - 0.6}]
set ytrk_lo [expr {-($ring_k - 1) / 2.0 * $rowp - $span}]
set ytrk_hi [expr {-$ytrk_lo}]
# RF straps (Metal3, 2 um wide) with the stack to TopMetal2 at the quad's centre line
foreach s {-1 1} {
    rect metal3 [expr {$s * $x_rf - 1.0}] [expr {$ytrk_lo - 0.1}] [expr {$s * $x_rf + 1.0}] [expr {$ytrk_hi + 0.1}]
    stack [expr {$s * $x_rf}] 0 3 7
}

# ---------------------------------------------------------------------------------------------
# rppd gate feeds, north of the quad: Rd R1 R2 R3 R4 Rd in one row, the GA/GB ends towards the
# quad, the VG ends away from it. R1, R3 feed GA and R2, R4 feed GB (cells/core.sp order), which
# is a mirror image under the GA <-> GB swap. Dummies: both ends on the ring (VSS).
# ---------------------------------------------------------------------------------------------
set resp [gsnap [expr {$feed_w + 1.1}]]                    ;# resistor pitch
set y_fa [expr {$quad_top + 0.9}]                           ;# GA feed bus (Metal2)
set y_fb [expr {$y_fa + 0.6}]                               ;# GB feed bus (Metal2)
set pad_off [expr {$feed_l / 2.0 + 0.24}]                   ;# end contact centre from the middle
set y_rc [expr {$y_fb + 0.9 + $pad_off}]                    ;# resistor centre
set y_vg [expr {$y_rc + $pad_off}]                          ;# VG bus over the far ends
set rppd_top [expr {$y_rc + $feed_l / 2.0 + 0.61 + 0.8 + 0.6}]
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
    rect metal1 [expr {$x - 0.13}] [expr {$yb - 0.15}] [expr {$x + 0.13}] [expr {$y_rc - $pad_off}]
    via 1 $x $yb
    if {[lsearch $vg_feeds $i] >= 0} { via 1 $x $y_vg }
}
# feed buses to the GA/GB lines; VG bus to the west edge
rect metal2 [expr {-$x_g - 0.4}] [expr {$y_fa - 0.15}] [expr {0.5 * $resp + 0.15}] [expr {$y_fa + 0.15}]
rect metal2 [expr {-0.5 * $resp - 0.15}] [expr {$y_fb - 0.15}] [expr {$x_g + 0.4}] [expr {$y_fb + 0.15}]
stack [expr {-$x_g}] $y_fa 2 6
stack $x_g $y_fb 2 6
pring [expr {-$ring_x - 0.6}] [expr {$quad_top - 0.6}] [expr {$ring_x + 0.6}] $rppd_top

# GA/GB lines (TopMetal1) from the quad's lowest gate gap to the feed buses
set y_glo [expr {-($ring_k - 1) / 2.0 * $rowp - $g}]
foreach s {-1 1} {
    rect metal6 [expr {$s * $x_g - 0.82}] [expr {$y_glo - 0.82}] [expr {$s * $x_g + 0.82}] [expr {$y_fb + 0.82}]
}
# IF straps (Metal3) from the lowest row to the north edge
set north [expr {$rppd_top + 1.5}]
foreach s {-1 1} {
    rect metal3 [expr {$s * $x_if - 0.25}] [expr {$ytrk_lo - 0.1}] [expr {$s * $x_if + 0.25}] $north
}

# ---------------------------------------------------------------------------------------------
# LO pair: Q1 west, Q2 east (mirror images), long axis north-south, collector rails outside,
# base rails inside, the kit's npn13G2 PCell. Rails doubled in Metal2; the collectors tapped
# along their length into a TopMetal1 strip; the bases and the joined emitters leave south.
# ---------------------------------------------------------------------------------------------
lassign $npn_bbox nbx0 nby0 nbx1 nby1
lassign $npn_pin(C) cx0 cy0 cx1 cy1
lassign $npn_pin(B) bx0 by0 bx1 by1
lassign $npn_pin(E) ex0 ey0 ex1 ey1
# Q1 in Magic orientation 270 (counter-clockwise 90): cell (x, y) -> (xq - y, yq + x)
set x_bstack -3.3                                   ;# base stacks' x (TopMetal1 clear of LOE)
set bmid [expr {-($by0 + $by1) / 2.0}]              ;# base rail centre, x offset from xq
set xq [expr {min($x_bstack - $bmid - 0.3, -(0.0 - $nby0) - 0.6)}]
set yq [expr {$quad_bot - 1.5 - $nbx1}]
place $npn_cell Q1 $xq $yq 270
place $npn_cell Q2 [expr {-$xq}] $yq 270h
set rail_s [expr {$yq + $bx0}]                      ;# south end of the rails
set rail_n [expr {$yq + $bx1}]
set y_e [expr {$yq + $nbx0 - 0.8}]                  ;# emitter bar (Metal4)
set y_b [expr {$y_e - 2.2}]                         ;# base stacks
set south [expr {$y_b - 2.5}]
set x_c [expr {$xq - ($cy0 + $cy1) / 2.0}]          ;# collector rail centre (Q1)
set lo_len [expr {$rail_n - $rail_s}]
foreach m {1 -1} {
    # m = 1: Q1 (west), m = -1: its mirror image Q2 (east)
    # collector: Metal2 over the rail, via1 along it, stacks into a TopMetal1 strip
    set xc [expr {$m * $x_c}]
    rect metal2 [expr {$xc - 0.22}] $rail_s [expr {$xc + 0.22}] $rail_n
    rectc via1 $xc [expr {($rail_s + $rail_n) / 2.0}] 0.2 [expr {$lo_len - 0.3}]
    foreach f {0.15 0.5 0.85} {
        set y [expr {$rail_s + $f * $lo_len}]
        rectc metal2 $xc $y 0.3 0.8
        rectc via2 $xc $y 0.2 0.62
        stack $xc $y 3 6
    }
    rect metal6 [expr {$xc - 0.82}] $rail_s [expr {$xc + 0.82}] $rail_n
    # base: Metal2 over the rail, via1 along it, Metal2 on south and across to the base stack
    set xb [expr {$m * ($xq - ($by0 + $by1) / 2.0)}]
    # (kept 0.24 um from the wide emitter strip, M2.e: 5 nm inward of the rail's centre)
    rect metal2 [expr {$xb - $m * 0.115}] [expr {$y_b - 0.4}] [expr {$xb + $m * 0.12}] $rail_n
    rectc via1 [expr {$xb + $m * 0.005}] [expr {($rail_s + $rail_n) / 2.0}] 0.2 [expr {$lo_len - 0.3}]
    set xbs [expr {$m * $x_bstack}]
    rect metal2 $xb [expr {$y_b - 0.4}] $xbs [expr {$y_b + 0.4}]
    stack $xbs $y_b 2 6
    # emitter: Metal2 strip on south to the emitter bar
    set xe0 [expr {$m * ($xq - $ey1)}]
    set xe1 [expr {$m * ($xq - $ey0)}]
    rect metal2 $xe0 [expr {$y_e - 0.45}] $xe1 [expr {$yq + $ex0 + 0.2}]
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
set y_gx [expr {-max($rowp, 3.6)}]                 ;# gate ports: clear of the RF stacks' TopMetal1
set west [expr {-max($x_rf + 2.5, -$xq + 4.0, $ring_x + 2.0)}]
set east [expr {-$west}]
foreach s {-1 1} rf {RFA RFB} ga {GA GB} lc {LOCP LOCN} lb {LOBP LOBN} {
    set edge [expr {$s < 0 ? $west : $east}]
    # RF: TopMetal2 from the strap's stack to the edge, on the centre line
    rect metal7 [expr {$s * $x_rf}] -1.0 $edge 1.0
    port_label $rf metal7 [expr {$edge - $s * 1.0}] -1.0 $edge 1.0
    # gate: TopMetal1 from its line to the edge, one row pitch below the centre line
    rect metal6 [expr {$s * $x_g}] [expr {$y_gx - 0.82}] $edge [expr {$y_gx + 0.82}]
    port_label $ga metal6 [expr {$edge - $s * 1.0}] [expr {$y_gx - 0.82}] $edge [expr {$y_gx + 0.82}]
    # collector: TopMetal1 from the strip's middle to the edge
    set ym [expr {($rail_s + $rail_n) / 2.0}]
    rect metal6 [expr {-$s * $x_c}] [expr {$ym - 0.82}] $edge [expr {$ym + 0.82}]
    port_label $lc metal6 [expr {$edge - $s * 1.0}] [expr {$ym - 0.82}] $edge [expr {$ym + 0.82}]
    # base: TopMetal1 from the base stack south to the edge
    set xbs [expr {-$s * $x_bstack}]
    rect metal6 [expr {$xbs - 0.82}] $south [expr {$xbs + 0.82}] $y_b
    port_label $lb metal6 [expr {$xbs - 0.82}] $south [expr {$xbs + 0.82}] [expr {$south + 1.0}]
}
rect metal6 -0.82 $south 0.82 $y_e
port_label LOE metal6 -0.82 $south 0.82 [expr {$south + 1.0}]
foreach s {-1 1} n {IFA IFB} {
    port_label $n metal3 [expr {$s * $x_if - 0.25}] [expr {$north - 0.5}] [expr {$s * $x_if + 0.25}] $north
}
rect metal2 $west [expr {$y_vg - 0.15}] [expr {1.5 * $resp + 0.15}] [expr {$y_vg + 0.15}]
port_label VG metal2 $west [expr {$y_vg - 0.15}] [expr {$west + 1.0}] [expr {$y_vg + 0.15}]
port_label VSS metal1 [expr {-$ring_x - 0.6}] -0.5 [expr {-$ring_x}] 0.5

# ---------------------------------------------------------------------------------------------
# 77 GHz route lengths (drawn), for the analog top's series L
# ---------------------------------------------------------------------------------------------
set fmt {%.1f}
puts "route RFA/RFB: TopMetal2 [format $fmt [expr {abs($west) - $x_rf}]] um port to strap stack; Metal3 strap up to [format $fmt [expr {$ytrk_hi}]] um either way; Metal2 tracks up to [format $fmt $longest(RF)] um"
puts "route GA/GB: TopMetal1 [format $fmt [expr {abs($west) - $x_g}]] um port to line; line up to [format $fmt [expr {max($y_fa, -$y_glo) + $rowp}]] um; Metal2 gap tracks up to [format $fmt $longest(G)] um"
puts "route LOCP/LOCN: TopMetal1 [format $fmt [expr {abs($west) + $x_c}]] um port to strip; strip up to [format $fmt [expr {$lo_len / 2.0}]] um either way"
puts "route LOBP/LOBN: TopMetal1 [format $fmt [expr {$y_b - $south}]] um port to stack; Metal2 [format $fmt [expr {$rail_s - $y_b}]] um to the rail, [format $fmt $lo_len] um along it"
puts "route LOE: TopMetal1 [format $fmt [expr {$y_e - $south}]] um port to bar; Metal4 bar [format $fmt [expr {abs($x_c)}]] um to each emitter; Metal2 [format $fmt [expr {$yq + $ex0 - $y_e}]] um to the strip"
puts "core.tcl: core is [format %.2f [expr {$east - $west}]] x [format %.2f [expr {$north - $south}]] um"

# ---------------------------------------------------------------------------------------------
load core
select top cell
gds write build/layout/core.gds
if {[catch {exec $env(LAYOUT_PY) layout/kit.py extblock build/layout/core.gds} msg]} { fail "EXTBlock: $msg" }
puts $msg
puts "core.tcl: wrote build/layout/core.gds"
exit 0
