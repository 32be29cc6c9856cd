KRIAS quiescent current

* VIN ramped from zero, EN tied high, code 1000b, no load
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ren vin en 10k
Rtrim3 vin trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
save vout i(vin)
tran 50n 210u 0 200n

* read after the start-up has settled
meas tran iin avg i(vin) from=190u to=200u
meas tran vsettled avg v(vout) from=190u to=200u
let iq_ua = -1e6*iin
echo "vout_iq_v = $&vsettled"
let bad = abs(vsettled - 1.2) gt 0.045
if bad
  echo "output not regulated, so no quiescent current is read"
  quit 1
end
echo "iq_ua = $&iq_ua"
.endc
.end
