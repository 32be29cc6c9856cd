KRIAS whole regulator with its logic

* supply up first with EN low, then EN up, the code moved, EN down
Vin vin 0 pwl(0 0 10u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ven en_src 0 pwl(0 0 30u 0 30.1u {vdd} 120u {vdd} 120.1u 0)
Ren en_src en 1k
Vtrim3 trim3_src 0 pwl(0 0 10u {vdd} 80u {vdd} 80.1u {vdd})
Vtrim2 trim2_src 0 pwl(0 0 80u 0 80.1u {vdd} 100u {vdd} 100.1u 0)
Vtrim1 trim1_src 0 pwl(0 0 80u 0 80.1u {vdd} 100u {vdd} 100.1u 0)
Vtrim0 trim0_src 0 pwl(0 0 80u 0 80.1u {vdd} 100u {vdd} 100.1u 0)
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* regulator, 1.2 kOhm load (1 mA at 1.2 V)
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Rload vout 0 1.2k

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
save vout vin i(vin) en xldo.pb
tran 20n 160u 0 50n

* disabled, after the supply ramp
meas tran voff avg v(vout) from=20u to=28u
meas tran ioff avg i(vin) from=20u to=28u
let off_level = 1000*voff
let off_current = -1e6*ioff
echo "off_mv = $&off_level"
echo "off_ua = $&off_current"

* enabled at code 1000b
meas tran vdefault avg v(vout) from=70u to=78u
echo "vout_v = $&vdefault"

* code 1111b, then back
meas tran vtop avg v(vout) from=92u to=99u
meas tran vback avg v(vout) from=112u to=119u
let code_move = 1000*(vtop - vdefault)
let code_return = 1000*(vback - vdefault)
echo "code_move_mv = $&code_move"
echo "code_return_mv = $&code_return"

* disabled again
meas tran voff_end avg v(vout) from=150u to=158u
meas tran ioff_end avg i(vin) from=150u to=158u
let off_level = 1000*voff_end
let off_current = -1e6*ioff_end
echo "off_mv = $&off_level"
echo "off_ua = $&off_current"
.endc
.end
