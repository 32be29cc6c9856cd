KRIAS load step curve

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

* regulator, 0.5 to 10 mA at 20 us and back at 40 us, 1 us edges
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Iload vout 0 pwl(0 0.5m 20u 0.5m 21u 10m 40u 10m 41u 0.5m)

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vin xldo.pb @iload[current]
tran 2n 60u 0 2n

* check the light level before the step
meas tran vlight avg v(vout) from=17u to=19.9u
meas tran drive_end find v(xldo.pb) at=19u
let drive = v(vin)[0] - drive_end
let bad = (drive lt 0.5) or (abs(vlight - 1.2) gt 0.012)
if bad
  echo "operating point check failed: vout $&vlight V, PB drive $&drive V"
  quit 1
end
echo "vout_v = $&vlight"
echo "drive_v = $&drive"

wrdata loadstep.txt v(vout) @iload[current]
.endc
.end
