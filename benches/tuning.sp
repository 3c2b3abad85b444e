* whole-circuit tuning at -FS, 0 and +FS
* The first level lasts 4 us, because the macro wakes from power-down at
* 51 ns and needed up to 3 us to settle in the first cut (wakeup bench).
.include spice/mkp_vco.sp
.include spice/mkp_sampler.sp
.include spice/mkp_adc.sp

.param fs=40e6 vcm=0.6 full=0.2 first=4u step=1u

* Supply and sense
vdd vdd 0 {vdd}
vsense_vdd vdd vdd_macro 0

* Reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias_source ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib ibias_source ibias 0

* Inputs through 10 kOhm: -FS to 4 us, then 0 and +FS a microsecond each
vinp inp_source 0 pwl(0 {vcm-full/2} {first} {vcm-full/2} {first+2n} {vcm} {first+step} {vcm} {first+step+2n} {vcm+full/2})
vinn inn_source 0 pwl(0 {vcm+full/2} {first} {vcm+full/2} {first+2n} {vcm} {first+step} {vcm} {first+step+2n} {vcm-full/2})
rinp inp_source inp 10k
rinn inn_source inn 10k

* Clock and power-down through their drivers
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fs-100p} {1/fs})
rclk clk_source clk 200
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pd_source pd 1k

xadc vdd_macro 0 inp inn clk ibias pd qp0 qp1 qp2 qp3 qp4 qp5 qp6 qn0 qn1 qn2 qn3 qn4 qn5 qn6 mkp_adc

* Logic input loads
cqp0 qp0 0 5f
cqp1 qp1 0 5f
cqp2 qp2 0 5f
cqp3 qp3 0 5f
cqp4 qp4 0 5f
cqp5 qp5 0 5f
cqp6 qp6 0 5f
cqn0 qn0 0 5f
cqn1 qn1 0 5f
cqn2 qn2 0 5f
cqn3 qn3 0 5f
cqn4 qn4 0 5f
cqn5 qn5 0 5f
cqn6 qn6 0 5f

* KLU is about a third faster on the whole macro
.options klu

.control
save v(vdd) v(xadc.tp0) v(xadc.tn0)
tran 100p 6u
let half = vecmax(v(vdd))/2

* Measure each ring over three periods, 0.6 us before each level ends.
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
meas tran p1a when v(xadc.tp0)=half rise=1 from=3.4u
meas tran p1b when v(xadc.tp0)=half rise=4 from=3.4u
meas tran n1a when v(xadc.tn0)=half rise=1 from=3.4u
meas tran n1b when v(xadc.tn0)=half rise=4 from=3.4u
meas tran p2a when v(xadc.tp0)=half rise=1 from=4.4u
meas tran p2b when v(xadc.tp0)=half rise=4 from=4.4u
meas tran n2a when v(xadc.tn0)=half rise=1 from=4.4u
meas tran n2b when v(xadc.tn0)=half rise=4 from=4.4u
meas tran p3a when v(xadc.tp0)=half rise=1 from=5.4u
meas tran p3b when v(xadc.tp0)=half rise=4 from=5.4u
meas tran n3a when v(xadc.tn0)=half rise=1 from=5.4u
meas tran n3b when v(xadc.tn0)=half rise=4 from=5.4u

* Every window must hold its three periods before the level ends
let ok = 1
if p1a < 3.4u or p1b > 4u or n1a < 3.4u or n1b > 4u
  let ok = 0
end
if p2a < 4.4u or p2b > 5u or n2a < 4.4u or n2b > 5u
  let ok = 0
end
if p3a < 5.4u or p3b > 6u or n3a < 5.4u or n3b > 6u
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
