KRIAS start-up curve on a 10 us VIN ramp
.param iload=0

* VIN ramp from zero, EN tied to VIN, code 1000b
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ren vin en 10k
Rtrim3 vin trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

* regulator and load
* A resistor sized for iload at 1.2 V stands in for the current source, because a
* constant current would pull VOUT far below ground before the pass device conducts.
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Rload vout 0 {1.2/max(iload, 1.2e-12)}

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout
tran 30n 50u 0 30n
let final = v(vout)[length(v(vout)) - 1]
echo "vout_v = $&final"
wrdata startup.txt v(vin) v(vout)
.endc
.end
