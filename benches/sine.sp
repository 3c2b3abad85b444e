* whole-circuit sine with the logic
.include benches/harness.sp

* The run starts awake from the active operating point at zero input, with the
* taps held in alternate states so that each ring starts at once. Reset is
* released at 20 ns and the logic's reload ends near 0.21 us. The sine starts at
* 0.25 us and runs for half of its period, from zero through the positive peak
* of -1 dBFS and back.
.param fs=40e6 vcm=0.6 full=0.2 start=0.25u
.ic v(xadc.tp0)=0 v(xadc.tp1)={vdd} v(xadc.tp2)=0 v(xadc.tp3)={vdd} v(xadc.tp4)=0 v(xadc.tp5)={vdd} v(xadc.tp6)={vdd}
.ic v(xadc.tn0)=0 v(xadc.tn1)={vdd} v(xadc.tn2)=0 v(xadc.tn3)={vdd} v(xadc.tn4)=0 v(xadc.tn5)={vdd} v(xadc.tn6)={vdd}

* power-down low throughout
vpd pd_source 0 0

* inputs: -1 dBFS at 100 kHz from the end of the reload
vinp inp_source 0 sin({vcm} {0.4456*full} 100k {start})
vinn inn_source 0 sin({vcm} {-0.4456*full} 100k {start})

* reset through its driver
vrst rst_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_source rst_n 1k

* Logic in Icarus, every bridge delay set. The image reloads for 4 samples
* instead of 96, because the product's reload would hold the codes at zero for
* 2.4 us of this run. The logic bench judges the full reload.
.model level_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mkp_cosim_awake.vvp"] delay=100p
aq [clk rst_n pd qn6 qn5 qn4 qn3 qn2 qn1 qn0 qp6 qp5 qp4 qp3 qp2 qp1 qp0] [dclk drst_n dpd dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0] level_bridge
alogic [dclk drst_n dpd dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0] [code4 code3 code2 code1 code0 code_n3 code_n2 code_n1 code_n0 code_p3 code_p2 code_p1 code_p0] logic

.control
save v(xadc.xp) v(xadc.xn)
tran 100p 5.25u
eprvcd ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 code_n3 code_n2 code_n1 code_n0 code_p3 code_p2 code_p1 code_p0 > sine.vcd
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
