coil block .ac: old (fixed R) against new (ladder), l = 100 pH
* Record, not CI: run from benches/records with "ngspice -b coil_ac.sp" (ideal elements, no kit model).
.include coil_fixed_r.sp
.include ../../cells/coil.sp
I1 0 a dc 0 ac 1
X1 a 0 coilold l=100p
I2 0 b dc 0 ac 1
X2 b 0 coil l=100p
.control
foreach fr 5e9 10e9 20e9 44e9 77e9 100e9 200e9
ac lin 1 $fr $fr
let qo = imag(v(a))/real(v(a))
let qn = imag(v(b))/real(v(b))
let lo = imag(v(a))/(2*pi*$fr)*1e12
let ln = imag(v(b))/(2*pi*$fr)*1e12
let ro = real(v(a))
let rn = real(v(b))
echo "f = $fr old: R $&ro L $&lo pH Q $&qo | new: R $&rn L $&ln pH Q $&qn"
end
.endc
.end
