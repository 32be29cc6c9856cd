KRIAS load step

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
save vout vin xldo.pb
tran 2n 60u 0 2n

* levels before each edge
meas tran vlight avg v(vout) from=17u to=19.9u
meas tran vheavy avg v(vout) from=37u to=39.9u
meas tran vlow min v(vout) from=20u to=39.9u
meas tran vhigh max v(vout) from=40u to=60u
meas tran drive_end find v(xldo.pb) at=19u
let drive = v(vin)[0] - drive_end
let bad = (drive lt 0.5) or (abs(vlight - 1.2) gt 0.045)
if bad
  echo "operating point check failed: vout $&vlight V, PB drive $&drive V"
  quit 1
end
let under = 1000*(vlight - vlow)
let over = 1000*(vhigh - vheavy)
echo "undershoot_mv = $&under"
echo "overshoot_mv = $&over"

* ringing left 10 us after each edge, peak to peak
meas tran ringa pp v(vout) from=32u to=39.9u
meas tran ringb pp v(vout) from=52u to=60u
let ring = 1000*ringa
let later = ringb gt ringa
if later
  let ring = 1000*ringb
end
echo "ring_mv = $&ring"
.endc
.end
