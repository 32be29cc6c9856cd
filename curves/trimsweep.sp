KRIAS trim transfer curve

* supply, reference and pins
Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* regulator and load, 1 mA
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Iload vout 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout xldo.pb vin
op
setplot const
let vdd_level = op1.v(vin)
let outputs = vector(16)
let drives = vector(16)
let code = 0

* one operating point a code
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let l3 = b3*vdd_level
  let l2 = b2*vdd_level
  let l1 = b1*vdd_level
  let l0 = b0*vdd_level
  alter vtrim3 dc = $&l3
  alter vtrim2 dc = $&l2
  alter vtrim1 dc = $&l1
  alter vtrim0 dc = $&l0
  op
  let outputs[code] = v(vout)
  let drives[code] = v(vin) - v(xldo.pb)
  let code = code + 1
end

* check the drive at every code and the output at 1000b
let vdefault = outputs[8]
let drive_min = vecmin(drives)
let bad = (drive_min lt 0.5) or (abs(vdefault - 1.2) gt 0.012)
if bad
  echo "operating point check failed: vout $&vdefault V at 1000b, least PB drive $&drive_min V"
  quit 1
end
echo "vout_v = $&vdefault"
echo "drive_v = $&drive_min"

* codes as the scale of a plot of their own
setplot new
let code = vector(16)
let vout_code = const.outputs
setscale code
wrdata trim.txt vout_code
.endc
.end
