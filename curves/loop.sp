KRIAS loop gain curve at the INN break
.param iload=1e-2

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

* blocks joined by hand around the INN break
Xctrl vin 0 en trim3 trim2 trim1 trim0 en_a en_b sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0
+ krias_ctrl
Xbias vin 0 en_a en_b vref refss pb nb nbc krias_bias
Xcore vin 0 refss inn pg fold fold en_a en_b pb nbc krias_core
Xpass vin 0 pg vout fb sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 krias_pass
Iload vout 0 {iload}

* Tian probe: FB drives INN
Vbreak inn fb dc 0 ac 0
Ibreak 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vin pb inn fb vbreak#branch
op
let vo = v(vout)
let drive = v(vin) - v(pb)
let bad = (drive lt 0.5) or (abs(vo - 1.2) gt 0.012)
if bad
  echo "operating point check failed: vout $&vo V, PB drive $&drive V"
  quit 1
end
echo "vout_v = $&vo"
echo "drive_v = $&drive"

* voltage then current injection
alter vbreak ac = 1
ac dec 40 10 2e9
alter vbreak ac = 0
alter ibreak ac = 1
ac dec 40 10 2e9
alter ibreak ac = 0

* Tian's loop gain from the two runs
let tv = -ac1.v(fb) / ac1.v(inn)
let ti = (1 + i(vbreak)) / (-i(vbreak))
let loopgain = (tv*ti - 1) / (tv + ti + 2)
wrdata loop.txt loopgain
.endc
.end
