KRIAS restart after a VIN interruption
.param toff=2e-5
.param tdown=6e-5

* VIN up from zero, regulating, down to 0 V in 10 us, off for toff, back in 10 us
Vin vin 0 pwl(0 0 10u {vdd} {tdown} {vdd} {tdown + 10u} 0 {tdown + 10u + toff} 0 {tdown + 20u + toff} {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref {rref}

* EN tied to VIN, ENP low, codes 1000b
Ren vin en 10k
Renp enp 0 10k
Rtrim3 vin trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k
Rptrim3 vin ptrim3 10k
Rptrim2 0 ptrim2 10k
Rptrim1 0 ptrim1 10k
Rptrim0 0 ptrim0 10k

* regulator, 10 mA on VOUT
.include $ROOT/circuits/krias_ldo.spice
Xldo vin 0 vout vpix vref en enp trim3 trim2 trim1 trim0 ptrim3 ptrim2 ptrim1 ptrim0 krias_ldo
Rload vout 0 120
Rpix vpix 0 1e12

* carry the edge times into the control section
Vdown down_time 0 {tdown}
Rdown down_time 0 1meg
Voff off_time 0 {toff}
Roff off_time 0 1meg

* gear, because trapezoidal integration rings through the decoupling
* capacitors and takes tiny steps
.options method=gear

.control
set num_threads=1
op
setplot const
let tdown = op1.v(down_time)
let tback = tdown + 10u + op1.v(off_time)
let tstop = tback + 80u
save vout xldo.nbc xldo.bias_ok xldo.refss xldo.pb
echo "running to $&tstop s, VIN back from $&tback s"
tran 20n $&tstop 0 50n

* read the level before the fall and the final level
meas tran vrun find v(vout) at=$&tdown
let final = v(vout)[length(v(vout)) - 1]
echo "running output $&vrun V, final output $&final V"

* time from the start of the return ramp to the last point outside 1% of the final level
* An output that has not come back within the run gets no figure.
if abs(final - vrun) lt 0.01*vrun
  let outside = (abs(v(vout) - final) gt 0.01*final) and (time gt tback)
  let restart_us = 1e6*(vecmax(time*outside) - tback)
  echo "restart_us = $&restart_us"
else
  echo "the output did not come back within 80 us of the return ramp"
end
meas tran peak max v(vout) from=$&tback to=$&tstop
echo "restart_peak_v = $&peak"
.endc
.end
