* whole-circuit active current at mid-scale
.include spice/mkp_vco.sp
.include spice/mkp_sampler.sp
.include spice/mkp_adc.sp

.param fs=40e6 vcm=0.6 vid=0

* Supply and sense
vdd vdd 0 {vdd}
vsense_vdd vdd vdd_macro 0

* Reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias_source ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib ibias_source ibias 0

* Inputs through 10 kOhm
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}
rinp inp_source inp 10k
rinn inn_source inn 10k

* Clock and power-down through their drivers
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fs-100p} {1/fs})
rclk clk_source clk 200
* Power-down is released at 51 ns; the current is averaged from 3.5 us,
* after the wake-up (up to 3 us in the first cut) has settled.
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
save vsense_vdd#branch vsense_ib#branch
tran 100p 4.5u

* Average over whole clock periods after wake-up
meas tran ivdd avg vsense_vdd#branch from=3.5u to=4.5u
meas tran iib avg vsense_ib#branch from=3.5u to=4.5u
let idd = (ivdd + iib)*1e6
let ivdd_ua = ivdd*1e6
let iib_ua = iib*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "iibias_ua = $&iib_ua"
echo "idd_ua = $&idd"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
