KRIAS supply rejection curve
.param iload=1e-2

* supply, reference and pins
Vin vin 0 dc {vdd} ac 1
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
Iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout xldo.pb vin
op
let vo = v(vout)
let drive = v(vin) - v(xldo.pb)
let bad = (drive lt 0.5) or (abs(vo - 1.2) gt 0.012)
if bad
  echo "operating point check failed: vout $&vo V, PB drive $&drive V"
  quit 1
end
echo "vout_v = $&vo"
echo "drive_v = $&drive"

* VOUT per volt on VIN, 100 Hz to 100 MHz
ac dec 20 100 1e8
wrdata psrr.txt v(vout)
.endc
.end
