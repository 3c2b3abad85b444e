* whole-circuit tuning at -FS and +FS
.include benches/harness.sp

* The run starts from the active operating point, with the taps held in
* alternate states so that each ring starts at once. -FS is measured from
* 0.2 us, and +FS from 0.55 us after the step, because X slews at about 0.26 V/us
* (10 uA of sink current into 38 pF of gates) and settles after about 0.45 us.
.param fs=40e6 vcm=0.6 full=0.2 step=0.6u
.ic v(xadc.tp0)=0 v(xadc.tp1)={vdd} v(xadc.tp2)=0 v(xadc.tp3)={vdd} v(xadc.tp4)=0 v(xadc.tp5)={vdd} v(xadc.tp6)={vdd}
.ic v(xadc.tn0)=0 v(xadc.tn1)={vdd} v(xadc.tn2)=0 v(xadc.tn3)={vdd} v(xadc.tn4)=0 v(xadc.tn5)={vdd} v(xadc.tn6)={vdd}

* power-down low throughout
vpd pd_source 0 0

* inputs: -FS, then +FS
vinp inp_source 0 pwl(0 {vcm-full/2} {step} {vcm-full/2} {step+2n} {vcm+full/2})
vinn inn_source 0 pwl(0 {vcm+full/2} {step} {vcm+full/2} {step+2n} {vcm-full/2})

.control
save v(vdd) v(xadc.tp0) v(xadc.tn0)
tran 100p 1.4u
let half = vecmax(v(vdd))/2

* Measure each ring over three periods in each window.
* A measure that fails keeps the value set here, and no figure is printed.
let p1a = 0
let p1b = 0
let n1a = 0
let n1b = 0
let p3a = 0
let p3b = 0
let n3a = 0
let n3b = 0
meas tran p1a when v(xadc.tp0)=half rise=1 from=0.2u
meas tran p1b when v(xadc.tp0)=half rise=4 from=0.2u
meas tran n1a when v(xadc.tn0)=half rise=1 from=0.2u
meas tran n1b when v(xadc.tn0)=half rise=4 from=0.2u
meas tran p3a when v(xadc.tp0)=half rise=1 from=1.15u
meas tran p3b when v(xadc.tp0)=half rise=4 from=1.15u
meas tran n3a when v(xadc.tn0)=half rise=1 from=1.15u
meas tran n3b when v(xadc.tn0)=half rise=4 from=1.15u

* Every window must hold its three periods before the level ends
let ok = 1
if p1a < 0.2u or p1b > 0.6u or n1a < 0.2u or n1b > 0.6u or p1b <= p1a or n1b <= n1a
  let ok = 0
end
if p3a < 1.15u or p3b > 1.4u or n3a < 1.15u or n3b > 1.4u or p3b <= p3a or n3b <= n3a
  let ok = 0
end
if ok = 0
  echo "tuning: a ring did not run three periods in every window, so no figure is printed"
end
if ok = 1

let fp_neg = 3/(p1b-p1a)/1e6
let fn_neg = 3/(n1b-n1a)/1e6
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
echo "fp_pos_mhz = $&fp_pos"
echo "fn_neg_mhz = $&fn_neg"
echo "fn_pos_mhz = $&fn_pos"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "span_mhz = $&span"
end
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
