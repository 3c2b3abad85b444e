* whole-circuit tuning at -FS, 0 and +FS
.include benches/harness.sp

* The -FS window opens at 2.1 us, after the wake-up from the release at 50 ns.
* The other windows open 0.25 us after their step, once the front end has crossed it.
.param fs=40e6 vcm=0.6 full=0.2 release=50n first=2.5u step=0.5u

* power-down released
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* inputs: -FS, then 0 and +FS for half a microsecond each
vinp inp_source 0 pwl(0 {vcm-full/2} {first} {vcm-full/2} {first+2n} {vcm} {first+step} {vcm} {first+step+2n} {vcm+full/2})
vinn inn_source 0 pwl(0 {vcm+full/2} {first} {vcm+full/2} {first+2n} {vcm} {first+step} {vcm} {first+step+2n} {vcm-full/2})

.control
save v(vdd) v(xadc.tp0) v(xadc.tn0)
tran 100p 3.5u
let half = vecmax(v(vdd))/2

* Measure each ring over three periods in the last part of each level.
* A measure that fails keeps the value set here, and no figure is printed.
let p1a = 0
let p1b = 0
let n1a = 0
let n1b = 0
let p2a = 0
let p2b = 0
let n2a = 0
let n2b = 0
let p3a = 0
let p3b = 0
let n3a = 0
let n3b = 0
meas tran p1a when v(xadc.tp0)=half rise=1 from=2.1u
meas tran p1b when v(xadc.tp0)=half rise=4 from=2.1u
meas tran n1a when v(xadc.tn0)=half rise=1 from=2.1u
meas tran n1b when v(xadc.tn0)=half rise=4 from=2.1u
meas tran p2a when v(xadc.tp0)=half rise=1 from=2.75u
meas tran p2b when v(xadc.tp0)=half rise=4 from=2.75u
meas tran n2a when v(xadc.tn0)=half rise=1 from=2.75u
meas tran n2b when v(xadc.tn0)=half rise=4 from=2.75u
meas tran p3a when v(xadc.tp0)=half rise=1 from=3.25u
meas tran p3b when v(xadc.tp0)=half rise=4 from=3.25u
meas tran n3a when v(xadc.tn0)=half rise=1 from=3.25u
meas tran n3b when v(xadc.tn0)=half rise=4 from=3.25u

* Every window must hold its three periods before the level ends
let ok = 1
if p1a < 2.1u or p1b > 2.5u or n1a < 2.1u or n1b > 2.5u
  let ok = 0
end
if p2a < 2.75u or p2b > 3u or n2a < 2.75u or n2b > 3u
  let ok = 0
end
if p3a < 3.25u or p3b > 3.5u or n3a < 3.25u or n3b > 3.5u
  let ok = 0
end
if ok = 0
  echo "tuning: a ring did not run three periods in every window, so no figure is printed"
end
if ok = 1

let fp_neg = 3/(p1b-p1a)/1e6
let fn_neg = 3/(n1b-n1a)/1e6
let fp_mid = 3/(p2b-p2a)/1e6
let fn_mid = 3/(n2b-n2a)/1e6
let fp_pos = 3/(p3b-p3a)/1e6
let fn_pos = 3/(n3b-n3a)/1e6

* Reduce to the figures
let fmin = fp_neg
if fn_neg < fmin
  let fmin = fn_neg
end
if fp_pos < fmin
  let fmin = fp_pos
end
if fn_pos < fmin
  let fmin = fn_pos
end
let fmax = fp_neg
if fn_neg > fmax
  let fmax = fn_neg
end
if fp_pos > fmax
  let fmax = fp_pos
end
if fn_pos > fmax
  let fmax = fn_pos
end
let span_p = abs(fp_pos - fp_neg)
let span_n = abs(fn_pos - fn_neg)
let span = span_p
if span_n < span
  let span = span_n
end

echo "fp_neg_mhz = $&fp_neg"
echo "fp_mid_mhz = $&fp_mid"
echo "fp_pos_mhz = $&fp_pos"
echo "fn_neg_mhz = $&fn_neg"
echo "fn_mid_mhz = $&fn_mid"
echo "fn_pos_mhz = $&fn_pos"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "span_mhz = $&span"
end
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
