* wire: estimated loads of drawn routes in vicringmix, until extraction replaces them.
* Floor plan, net lengths and the table of every load: "vicringmix — floor plan and wire loads".
*
* wire A B VSS  len w lay kc   one route as a pi section: C/2 (wirec), series L and R, C/2
*   len, w  route length and width in um
*   lay     7 TopMetal2, 6 TopMetal1, 5 Metal5, 4 Metal4, 3 Metal3, 2 Metal2, 1 Metal1; the
*           return is the Metal1 ground plane under every route (77 GHz routes are microstrips
*           over it); for Metal1 itself (lay 1, only inside the drawn core) the substrate's
*           surface under the field oxide
*   kc      1: the route's C at both ends; 0: series L and R only (a core route whose C the
*           core's extraction will carry: see wirec)
*   rx      series resistance (ohm) added to the route's own: only the core's gate routes use it,
*           for the gate resistance that the extraction's finger split drops (cells/vicringmix.sp)
*   n       equal routes drawn in parallel between the same two nets (1): C times n, L and R over
*           n; for a block in two halves that its subcircuit joins at one port (rfbuf's bias)
* lscale (global, 1) scales the series L of every route, for the record of make route-spread
* (signoff sim --at lscale=0.7,1.3); every bench of the sign-off uses 1.
* C = (ca*w + 2*cf)*len * cap_cpara
*     ca, cf: area and fringe ("overlap" and "sideoverlap") capacitance of the layer to metal1,
*     nominal, from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, style ngspice,
*     nominal section: topmetal2->metal1 3.716 aF/um2 and 32.318 aF/um, topmetal1->metal1
*     7.304 and 39.678, metal5->metal1 10.000 and 29.935, metal4->metal1 13.962 and 32.162,
*     metal3->metal1 23.122 and 37.009, metal2->metal1 67.225 and 49.543; lay 1 takes
*     Metal2's: it is used with kc=0 only, inside the core, whose extraction carries its C);
*     cap_cpara is the kit's own corner factor of parasitic capacitance (cornerCAP.lib:
*     1.0 typical, 0.9 bcs, 1.1 wcs)
* L = mu0/(2 pi) * ln(8h/w + w/(4h)) * len                    for w <= h
*   = mu0 / (w/h + 1.393 + 0.667 ln(w/h + 1.444)) * len        for w > h
*     (Wheeler's and Hammerstad's microstrip inductance in air, L' = Z0,air / c; mu0/(2 pi) =
*     0.2 pH/um), h = height of the route's bottom over the top of Metal1, from the kit's
*     KLayout cross section (sg13g2_for_EM.xs): Metal1 bottom 1.04 um and top 1.46, Metal2
*     bottom 2.00, Metal3 3.03, Metal4 4.06, Metal5 5.09, TopMetal1 6.43, TopMetal2 11.23 um
*     (Metal1's h is its height over the substrate). A single line over its return: the odd
*     mode of a close differential pair has less (L - M).
* R = rho*len / (2*delta*(w + t)) at 77 GHz (skin depth delta = sqrt(rho/(pi f mu0))), not
*     below the DC value rs*len/w; rs and t from the kit's parasitic tables (sg13g2_typ.itf):
*     TopMetal2 0.011 ohm/sq, 3 um; TopMetal1 0.018, 2 um; Metal2 to Metal5 0.088, 0.49 um;
*     Metal1 0.110, 0.42 um.
.param lscale=1
* rx_gate: the series resistance at each of the ring's gate nodes that the top carries for the
* gate resistance the extraction drops (cells/vicringmix.sp, XLK_GA_3 and XLK_GB_2: its
* arithmetic; make gate-z)
.param rx_gate=0.73
.subckt wire A B VSS len=10 w=2 lay=7 kc=1 rx=0 n=1
.param h  = {lay==7 ? 9.77 : lay==6 ? 4.97 : lay==5 ? 3.63 : lay==4 ? 2.60 : lay==3 ? 1.57 : lay==2 ? 0.54 : 1.04}
.param rs = {lay==7 ? 0.011 : lay==6 ? 0.018 : lay==1 ? 0.110 : 0.088}
.param t  = {lay==7 ? 3.0   : lay==6 ? 2.0   : lay==1 ? 0.42  : 0.49}
.param lpu  = {w <= h ? 0.2e-12*ln(8*h/w + w/(4*h)) : 1.25664e-12/(w/h + 1.393 + 0.667*ln(w/h + 1.444))}
.param rho  = {rs*t*1e-6}
.param dsk  = {1e6*sqrt(rho/(3.14159265*77e9*1.25664e-6))}
.param rac  = {rho*1e6*len/(2*dsk*(w + t))}
.param rdc  = {rs*len/w}
XCA A VSS wirec len={len/2} w={w} lay={lay} k={kc*n}
L1 A n1 {lpu*len*lscale/n}
R1 n1 B {max(rac, rdc)/n + rx}
XCB B VSS wirec len={len/2} w={w} lay={lay} k={kc*n}
.ends wire

* wirec: the capacitance of a route (C above, times k); wire's ends, and alone the capacitance
* of a route inside the drawn core, placed at the core's pin in the top so that it can be
* dropped when the extracted core carries it.
.subckt wirec A VSS len=10 w=2 lay=5 k=1
.param ca = {lay==7 ? 3.716  : lay==6 ? 7.304  : lay==5 ? 10.000 : lay==4 ? 13.962 : lay==3 ? 23.122 : 67.225}
.param cf = {lay==7 ? 32.318 : lay==6 ? 39.678 : lay==5 ? 29.935 : lay==4 ? 32.162 : lay==3 ? 37.009 : 49.543}
C1 A VSS {k*(ca*w + 2*cf)*len*1e-18*cap_cpara + 1e-18}
.ends wirec

* post: a via stack from a Metal5 terminal down to the Metal1 ground plane (a ground tie):
* partial self inductance of a round post of length len and radius r (um),
* L = mu0/(2 pi) * len * (ln(2 len/r) - 0.75), and Via4..Via1 in series, nv vias a level at
* 9 ohm each (the kit's parasitic tables, sg13g2_typ.itf): R = 4*9/nv.
.subckt post A B len=3.6 r=2.5 nv=100
L1 A n1 {0.2e-12*len*(ln(2*len/r) - 0.75)}
R1 n1 B {36/nv}
.ends post
