* whole-circuit DC steps with the logic
.include spice/mkp_vco.sp
.include spice/mkp_sampler.sp
.include spice/mkp_adc.sp

.param fs=40e6 vcm=0.6 full=0.2 release=0.2u first=3.4u second=4.2u stop=5u

* Supply and sense
vdd vdd 0 {vdd}
vsense_vdd vdd vdd_macro 0

* Reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias_source ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib ibias_source ibias 0

* Inputs through 10 kOhm: -FS, +FS, then 1.5 times full scale
vinp inp_source 0 pwl(0 {vcm-full/2} {first} {vcm-full/2} {first+2n} {vcm+full/2} {second} {vcm+full/2} {second+2n} {vcm+0.75*full})
vinn inn_source 0 pwl(0 {vcm+full/2} {first} {vcm+full/2} {first+2n} {vcm-full/2} {second} {vcm-full/2} {second+2n} {vcm-0.75*full})
rinp inp_source inp 10k
rinn inn_source inn 10k

* Clock, reset and power-down through their drivers
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fs-100p} {1/fs})
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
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

* Logic, co-simulated in Icarus; every bridge delay is set
.model level_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tap_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mkp_cosim.vvp"] delay=100p
aq [clk rst_n pd qn6 qn5 qn4 qn3 qn2 qn1 qn0 qp6 qp5 qp4 qp3 qp2 qp1 qp0] [dclk drst_n dpd dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0] level_bridge
alogic [dclk drst_n dpd dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0] [code4 code3 code2 code1 code0 code_n3 code_n2 code_n1 code_n0 code_p3 code_p2 code_p1 code_p0] logic

* Sampling clock and taps as events, for the count
atap [xadc.ck xadc.tp0 xadc.tp1 xadc.tp2 xadc.tp3 xadc.tp4 xadc.tp5 xadc.tp6 xadc.tn0 xadc.tn1 xadc.tn2 xadc.tn3 xadc.tn4 xadc.tn5 xadc.tn6] [ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6] tap_bridge

* KLU is about a third faster on the whole macro
.options klu

.control
save v(xadc.xp) v(xadc.xn)
tran 100p 5u
eprvcd ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 code_n3 code_n2 code_n1 code_n0 code_p3 code_p2 code_p1 code_p0 > steps.vcd
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
