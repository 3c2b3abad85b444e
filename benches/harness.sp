* whole-circuit harness
.include spice/mkp_vco.sp
.include spice/mkp_sampler.sp
.include spice/mkp_adc.sp

* supply and sense
vdd vdd 0 {vdd}
vsense_vdd vdd vdd_macro 0

* reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias_source ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ib ibias_source ibias 0

* inputs through 10 kOhm, the deck drives inp_source and inn_source
rinp inp_source inp 10k
rinn inn_source inn 10k

* clock and power-down through their drivers, the deck drives pd_source
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fs-100p} {1/fs})
rclk clk_source clk 200
rpd pd_source pd 1k

xadc vdd_macro 0 inp inn clk ibias pd qp0 qp1 qp2 qp3 qp4 qp5 qp6 qn0 qn1 qn2 qn3 qn4 qn5 qn6 mkp_adc

* logic input loads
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

* tap edges as events, for the ring periods and the sample count
.model tap_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atap [xadc.ck xadc.tp0 xadc.tp1 xadc.tp2 xadc.tp3 xadc.tp4 xadc.tp5 xadc.tp6 xadc.tn0 xadc.tn1 xadc.tn2 xadc.tn3 xadc.tn4 xadc.tn5 xadc.tn6] [ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6] tap_bridge

* KLU is about a third faster on the whole macro
.options klu
