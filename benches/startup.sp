KRIAS start-up on a VIN ramp
.param tramp=1e-5

* VIN ramp from zero, EN tied to VIN, code 1000b
Vin vin 0 pwl(0 0 {tramp} {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ren vin en 10k
Rtrim3 vin trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k

* regulator, no load first, then 120 Ohm (10 mA at 1.2 V)
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Rload vout 0 1e12

* carries the ramp time into the control section
Vramp ramp_time 0 {tramp}
Rramp ramp_time 0 1meg

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
op
setplot const
let tramp = op1.v(ramp_time)
let tstop = tramp + 40u
let tread = tramp + 20u
let tstep = tramp/500 + 10n

* one run a load
foreach load 1e12 120
  alter rload = $load
  tran $&tstep $&tstop 0 $&tstep
  let final = v(vout)[length(v(vout)) - 1]
  let outside = abs(v(vout) - final) gt 0.01*final
  let settle_us = 1e6*vecmax(time*outside)
  meas tran vread find v(vout) at=$&tread
  echo "load $load Ohm: final $&final V"
  echo "settle_us = $&settle_us"
  echo "vout_v = $&vread"
end
.endc
.end
