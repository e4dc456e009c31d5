# macro.tcl: the floor plan of the vicringmix macro, drawn (make floorplan). Run from the
# project's root after make layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/macro.tcl
# It writes build/layout/macro.gds (not committed): the drawn core (build/layout/core.gds) placed
# as a cell, every other block as an outline cell of its planned size (prBoundary, 189/4) with
# its ports as labelled pads on their edges, every route between blocks as a cell of its own
# named after the analog top's wire instance (cells/vicringmix.sp), drawn on its metal at its
# width, and the macro's pins on its boundary. layout/floorplan_check.py reads this drawing and
# the top, and fails where they disagree.
#
# Coordinates in um, origin at the drawn core's origin (its quad's centre); x east, y north.
# The core is 21.42 x 63.48 um: GA, LOCP, RFA, VG on its west edge, GB, LOCN, RFB on its east
# edge, LOBP, LOE, LOBN on its north edge, IFA, IFB on its south edge (layout/core.tcl). The
# blocks sit round the ports that the core has (doc/floorplan.md gives the reasons):
#   lobuf   north (LO input, match, base bias, tail) with two arms beside the core's upper half
#           (collector loads, series caps, Lg's ends): every LO route 5 um, mirror images
#   rfbuf   two halves, west and east of the core, each fed by its own 49 ohm line from the
#           macro's west and east edges; RFA and RFB 40 um, mirror images
#   ifamp   south of the core (IF 5 um), IF out to the east edge
#   biasgen south of rfbuf and ifamp; level shifters between rfbuf's west half and ifamp;
#           the sequencer in the north-west corner
proc fail {msg} { puts stderr "macro.tcl: $msg"; exit 1 }
proc gsnap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [gsnap [expr {min($x0,$x1)}]] [gsnap [expr {min($y0,$y1)}]] [gsnap [expr {max($x0,$x1)}]] [gsnap [expr {max($y0,$y1)}]]
    paint $layer
}
set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6 7 metal7}
set outline_of {}   ;# cell -> {x0 y0 x1 y1}, in the macro's coordinates

# A block's outline: cell NAME (the top's instance name, or NAME_part for one part of a block),
# drawn where it is placed (its own coordinates are the macro's), with a prBoundary box.
proc outline {name x0 y0 x1 y1} {
    global outline_of
    load $name
    box values [gsnap $x0] [gsnap $y0] [gsnap $x1] [gsnap $y1]
    property FIXED_BBOX [box values]
    dict set outline_of $name [list $x0 $y0 $x1 $y1]
}
# A port of block cell CELL on its EDGE (north, south, east, west) at coordinate AT along that
# edge: a pad of the route's layer and width, 1 um deep inside the outline, labelled NAME.
proc port {cell name lay w edge at} {
    global outline_of metal
    lassign [dict get $outline_of $cell] x0 y0 x1 y1
    set h [expr {$w / 2.0}]
    switch $edge {
        north { set r [list [expr {$at-$h}] [expr {$y1-1}] [expr {$at+$h}] $y1] }
        south { set r [list [expr {$at-$h}] $y0 [expr {$at+$h}] [expr {$y0+1}]] }
        east  { set r [list [expr {$x1-1}] [expr {$at-$h}] $x1 [expr {$at+$h}]] }
        west  { set r [list $x0 [expr {$at-$h}] [expr {$x0+1}] [expr {$at+$h}]] }
        default { fail "port $cell.$name: no edge $edge" }
    }
    load $cell
    rect [dict get $metal $lay] {*}$r
    label $name c [dict get $metal $lay]
}
# A route: cell NAME (the top's wire instance), layer LAY (1..7 as in cells/wire.sp), width W,
# through the points given (Manhattan; its ends flush with the points, so that its drawn area
# is W times its centre-line length). Prints its length.
proc route {name lay w args} {
    global metal
    if {[llength $args] < 4 || [llength $args] % 2} { fail "route $name: give two points or more" }
    load $name
    set h [expr {$w / 2.0}]
    set len 0.0
    set n [expr {[llength $args] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $args [expr {2*$i}] [expr {2*$i+3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} { fail "route $name: segment $i is not Manhattan" }
        # interior ends reach over the corner square; the route's own ends stay flush
        set ea [expr {$i > 0 ? $h : 0.0}]
        set eb [expr {$i < $n - 2 ? $h : 0.0}]
        if {$ya == $yb} {
            set s [expr {$xb > $xa ? 1 : -1}]
            rect [dict get $metal $lay] [expr {$xa - $s*$ea}] [expr {$ya-$h}] [expr {$xb + $s*$eb}] [expr {$ya+$h}]
        } else {
            set s [expr {$yb > $ya ? 1 : -1}]
            rect [dict get $metal $lay] [expr {$xa-$h}] [expr {$ya - $s*$ea}] [expr {$xa+$h}] [expr {$yb + $s*$eb}]
        }
        set len [expr {$len + abs($xb-$xa) + abs($yb-$ya)}]
    }
    # the label on the first segment's middle
    lassign $args xa ya xb yb
    set xm [expr {($xa+$xb)/2.0}]; set ym [expr {($ya+$yb)/2.0}]
    box values [gsnap [expr {$xm-0.1}]] [gsnap [expr {$ym-0.1}]] [gsnap [expr {$xm+0.1}]] [gsnap [expr {$ym+0.1}]]
    label $name c [dict get $metal $lay]
    puts [format "floorplan: route %-10s layer %d  width %5.2f um  length %7.2f um" $name $lay $w $len]
}

# ---------------------------------------------------------------------------------------------
# The drawn core, read as it was written (make layout)
# ---------------------------------------------------------------------------------------------
if {![file exists build/layout/core.gds]} { fail "build/layout/core.gds is missing: run make layout" }
gds readonly true
gds read build/layout/core.gds
# the core's edges (layout/core.tcl: "core is 21.42 x 63.48 um", its origin the quad's centre)
set cw -10.71; set ce 10.71; set cs -23.87; set cn 39.61
set g 5.0        ;# gap between the core and the blocks that face its ports: every such route 5 um

# ---------------------------------------------------------------------------------------------
# Blocks (outline, ports)
# ---------------------------------------------------------------------------------------------
# lobuf: north part (LO line from the pins, input match and Lin, base bias, tail, rail bypass)
# and two arms beside the core's upper half (collector coil feeds, series caps, Lg's ends).
set lo_n [expr {$cn + $g}]
outline XLO_n -110 $lo_n 110 [expr {$lo_n + 120}]
port XLO_n LOP 7 18 north -20
port XLO_n LON 7 18 north 20
port XLO_n LOBP 6 1.64 south -3.3
port XLO_n LOE 6 1.64 south 0
port XLO_n LOBN 6 1.64 south 3.3
port XLO_n RAIL 6 20 west 60
port XLO_n ITL 5 1 west 80
outline XLO_w -50.71 6 [expr {$cw - $g}] $lo_n
port XLO_w LOCP 6 1.64 east 24.285
port XLO_w GA 6 2 east 11.02
outline XLO_e [expr {$ce + $g}] 6 50.71 $lo_n
port XLO_e LOCN 6 1.64 west 24.285
port XLO_e GB 7 2 west 11.02
# rfbuf: two halves, each a CE + CB cascode with its coils and caps, mirror images
outline XRF_w -180.71 -147 -50.71 3
port XRF_w RFP 7 18 west -87
port XRF_w RFA 7 4 east 0
port XRF_w VBCE 5 1 south -170
port XRF_w VBCB 5 2 south -160
port XRF_w VCM 5 2 south -150
port XRF_w RAIL 6 10 south -135
outline XRF_e 50.71 -147 180.71 3
port XRF_e RFN 7 18 east -87
port XRF_e RFB 7 4 west 0
port XRF_e VBCE 5 1 south 170
port XRF_e VBCB 5 2 south 160
port XRF_e VCM 5 2 south 150
port XRF_e RAIL 6 10 south 135
# ifamp: south of the core
set if_n [expr {$cs - $g}]
outline XIF -45.71 -177 45.71 $if_n
port XIF IFA 3 0.5 north -1.72
port XIF IFB 3 0.5 north 1.72
port XIF IFP 7 4 east -160
port XIF IFN 7 4 east -170
port XIF VCM 5 2 south -30
port XIF ITI 5 1 south -20
port XIF RAIL 6 20 south 0
port XIF CLAMPH 3 0.5 west -164.5
# biasgen: south of rfbuf and ifamp
outline XBG -180.71 -389.87 180.71 -182
port XBG VBCE 5 1 north -170
port XBG VBCE 5 1 north 170
port XBG VBCB 5 2 north -160
port XBG VBCB 5 2 north 160
port XBG VCM 5 2 north -150
port XBG VCM 5 2 north 150
port XBG VCM 5 2 north -30
port XBG RAIL_RF 6 10 north -135
port XBG RAIL_RF 6 10 north 135
port XBG VG 5 1 north -48.21
port XBG ITI 5 1 north -20
port XBG RAIL_IF 6 20 north 0
port XBG BIASENH 3 0.5 north -108
port XBG ITL 5 1 west -300
port XBG RAIL_LO 6 20 west -250
# level shifters (BIAS_EN, CLAMP up to 2.5 V) and the sequencer (1.2 V logic)
outline XLSB -120 -177 -96 -152
port XLSB OUT 3 0.5 south -108
outline XLSC -80 -177 -56 -152
port XLSC OUT 3 0.5 east -164.5
outline seq -180.71 90 -115 164.61

# ---------------------------------------------------------------------------------------------
# Routes between blocks (the analog top's XW_*), each from the first port to the second
# ---------------------------------------------------------------------------------------------
# 77 GHz: RF pins to rfbuf (49 ohm lines), rfbuf to the core, LO pins to lobuf, lobuf to the core
route XW_RFP 7 18 -215.71 -87 -180.71 -87
route XW_RFN 7 18 215.71 -87 180.71 -87
route XW_RFA 7 4 -50.71 0 $cw 0
route XW_RFB 7 4 50.71 0 $ce 0
route XW_LOP 7 18 -20 184.61 -20 [expr {$lo_n + 120}]
route XW_LON 7 18 20 184.61 20 [expr {$lo_n + 120}]
route XW_LOBP 6 1.64 -3.3 $lo_n -3.3 $cn
route XW_LOBN 6 1.64 3.3 $lo_n 3.3 $cn
route XW_LOE 6 1.64 0 $lo_n 0 $cn
route XW_LOCP 6 1.64 [expr {$cw - $g}] 24.285 $cw 24.285
route XW_LOCN 6 1.64 [expr {$ce + $g}] 24.285 $ce 24.285
route XW_GA 6 2 [expr {$cw - $g}] 11.02 $cw 11.02
route XW_GB 7 2 [expr {$ce + $g}] 11.02 $ce 11.02
# IF: the core to ifamp, ifamp to the IF pins on the east edge
route XW_IFA 3 0.5 -1.72 $cs -1.72 $if_n
route XW_IFB 3 0.5 1.72 $cs 1.72 $if_n
route XW_IFP 7 4 45.71 -160 215.71 -160
route XW_IFN 7 4 45.71 -170 215.71 -170
# bias and control: VG up the channel between rfbuf's west half and ifamp to the core's west
# edge; rfbuf's bias to each half (the _2 routes feed the east half); ifamp's from below;
# lobuf's tail reference and rail up the macro's west side
route XW_VG 5 1 -48.21 -182 -48.21 -20.6 $cw -20.6
route XW_VCMR 5 2 -150 -182 -150 -147
route XW_VCMR_2 5 2 150 -182 150 -147
route XW_VBCE 5 1 -170 -182 -170 -147
route XW_VBCE_2 5 1 170 -182 170 -147
route XW_VBCB 5 2 -160 -182 -160 -147
route XW_VBCB_2 5 2 160 -182 160 -147
route XW_RRF 6 10 -135 -182 -135 -147
route XW_RRF_2 6 10 135 -182 135 -147
route XW_VCMI 5 2 -30 -182 -30 -177
route XW_ITI 5 1 -20 -182 -20 -177
route XW_RIF 6 20 0 -182 0 -177
route XW_ITL 5 1 -180.71 -300 -208.21 -300 -208.21 80 -110 80
route XW_RLO 6 20 -180.71 -250 -195.71 -250 -195.71 60 -110 60
route XW_BEN 3 0.5 -108 -177 -108 -182
route XW_CLH 3 0.5 -56 -164.5 -45.71 -164.5

# ---------------------------------------------------------------------------------------------
# The macro: its cells placed, its boundary and pins
# ---------------------------------------------------------------------------------------------
load vicringmix_macro
box values 0 0 0 0
getcell core child 0 0 parent 0 0
foreach c [dict keys $outline_of] {
    box values 0 0 0 0
    getcell $c child 0 0 parent 0 0
}
foreach c [cellname list allcells] {
    if {[string match XW_* $c]} { box values 0 0 0 0; getcell $c child 0 0 parent 0 0 }
}
set mx0 -215.71; set my0 -409.87; set mx1 215.71; set my1 184.61
dict set outline_of vicringmix_macro [list $mx0 $my0 $mx1 $my1]
load vicringmix_macro
box values $mx0 $my0 $mx1 $my1
property FIXED_BBOX [box values]
# pins with a route in the top (RF, LO, IF), then the supplies, reference and logic pins
port vicringmix_macro RFP 7 18 west -87
port vicringmix_macro RFN 7 18 east -87
port vicringmix_macro LOP 7 18 north -20
port vicringmix_macro LON 7 18 north 20
port vicringmix_macro IFP 7 4 east -160
port vicringmix_macro IFN 7 4 east -170
port vicringmix_macro IREF 5 2 south 0
port vicringmix_macro VDD 6 20 south -100
port vicringmix_macro VSS 6 20 south 100
foreach p {EN CLK RST_N READY VDDD} x {-172 -162 -152 -142 -128} { port vicringmix_macro $p 5 2 north $x }

puts [format "floorplan: macro is %.2f x %.2f um = %.0f um2; the drawn core %.2f x %.2f um" \
    [expr {$mx1-$mx0}] [expr {$my1-$my0}] [expr {($mx1-$mx0)*($my1-$my0)}] [expr {$ce-$cw}] [expr {$cn-$cs}]]
foreach c [dict keys $outline_of] {
    lassign [dict get $outline_of $c] x0 y0 x1 y1
    puts [format "floorplan: block %-16s %8.2f %8.2f  %8.2f %8.2f  (%.2f x %.2f um)" $c $x0 $y0 $x1 $y1 [expr {$x1-$x0}] [expr {$y1-$y0}]]
}
load vicringmix_macro
select top cell
gds write build/layout/macro.gds
puts "macro.tcl: wrote build/layout/macro.gds"
exit 0
