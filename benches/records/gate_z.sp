vicringmix gate impedance record: the core's gate ports at 77 GHz (review W2, make gate-z)
* The core alone, biased as in the chain (sources and drains at VCM = 0.52 VDD, the gate bias VG
* about 0.4 V above it, LO pair off), each gate port driven by a 1 V ac source while the other is
* held: Z = V/I at the port, through the core's rppd feeds from VG. XDUT is the core that signoff
* supplies (extracted, or the schematic with --schematic); XREF is core_drawn, the extraction with
* each pair of one-finger devices put back as its drawn instance (make gate-z writes it with
* benches/gate_z_record.py), the reference. gate_z_record.py compares them, adding to the
* extracted core the series resistance that the top carries at each gate node (rx of XLK_GA_3 and
* XLK_GB_2 in cells/vicringmix.sp).
.include build/gate_z/core_drawn.spice
.param vcm={0.52*vdd}
.param vgb={0.52*vdd + 0.4}
VRFA RFA 0 dc {vcm}
VRFB RFB 0 dc {vcm}
VIFA IFA 0 dc {vcm}
VIFB IFB 0 dc {vcm}
VVG VG 0 dc {vgb}
VGA GA 0 dc {vgb} ac 1
VGB GB 0 dc {vgb} ac 0
VLOB LOB 0 dc {vdd - 0.5}
VLOC LOC 0 dc {vdd}
VLOE LOE 0 dc {vdd - 0.5}
XDUT RFA RFB IFA IFB GA GB VG LOB LOB LOC LOC LOE 0 core
VRGA RGA 0 dc {vgb} ac 1
VRGB RGB 0 dc {vgb} ac 0
XREF RFA RFB IFA IFB RGA RGB VG LOB LOB LOC LOC LOE 0 core_drawn
.ac lin 1 77G 77G
.control
run
let zga = -1/i(VGA)
let zrga = -1/i(VRGA)
let zrgar = real(zrga)
let zrgai = imag(zrga)
echo "zref_ga_re_ohm = $&zrgar"
echo "zref_ga_im_ohm = $&zrgai"
let zgar = real(zga)
let zgai = imag(zga)
echo "z_ga_re_ohm = $&zgar"
echo "z_ga_im_ohm = $&zgai"
alter VGA ac = 0
alter VGB ac = 1
alter VRGA ac = 0
alter VRGB ac = 1
run
let zgb = -1/i(VGB)
let zrgb = -1/i(VRGB)
let zrgbr = real(zrgb)
let zrgbi = imag(zrgb)
echo "zref_gb_re_ohm = $&zrgbr"
echo "zref_gb_im_ohm = $&zrgbi"
let zgbr = real(zgb)
let zgbi = imag(zgb)
echo "z_gb_re_ohm = $&zgbr"
echo "z_gb_im_ohm = $&zgbi"
.endc
.end
