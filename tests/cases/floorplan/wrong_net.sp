* A small analog top for layout/floorplan_check.py's own tests, drawn in known.txt.
.subckt blka I P VSS
R1 I P 50
.ends blka
.subckt blkb Q VSS
R1 Q VSS 50
.ends blkb
.subckt wire A B VSS len=10 w=2 lay=7 kc=1
R1 A B 1
.ends wire
.subckt top IN VSS
XA IN_A P VSS blka
XB Q VSS blkb
* XW_I: PIN.IN west, XA.I west
* XW_T: XA.P east, XA.I west
XW_I IN IN_A VSS wire len=10 w=2 lay=7
XW_T P Q VSS wire len=30 w=4 lay=7
.ends top
