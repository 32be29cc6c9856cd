KRIAS load regulation

* supply, reference and pins
Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim_hi trim_hi 0 {vdd}
Rtrim3 trim_hi trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* regulator and load
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Iload vout 0 0

.control
set num_threads=1
save vout xldo.pb vin

* output at no load and at 10 mA, each point checked
op
alter iload dc = 0.01
op
let vnoload = op1.v(vout)
let drive0 = op1.v(vin) - op1.v(xldo.pb)
let vfull = op2.v(vout)
let drive1 = op2.v(vin) - op2.v(xldo.pb)
let bad = (drive0 lt 0.5) or (drive1 lt 0.5) or (abs(vnoload - 1.2) gt 0.045) or (abs(vfull - 1.2) gt 0.045)
if bad
  echo "operating point check failed: vout $&vnoload and $&vfull V"
  quit 1
end
let loadreg = abs(vnoload - vfull)/0.01
echo "vout_noload_v = $&vnoload"
echo "vout_full_v = $&vfull"
echo "loadreg_mv_ma = $&loadreg"
.endc
.end
