* whole-circuit DC steps with the logic
.include benches/harness.sp

* The run starts awake from the active operating point at -FS, with the taps
* held in alternate states so that each ring starts at once. Reset is released
* at 20 ns and the logic's reload ends near 0.21 us, so samples are judged from
* 0.3 us. After the step to +FS the front end takes about 0.5 us to settle,
* because X slews at about 0.26 V/us.
.param fs=40e6 vcm=0.6 full=0.2 first=0.5u second=1.1u stop=1.4u
.ic v(xadc.tp0)=0 v(xadc.tp1)={vdd} v(xadc.tp2)=0 v(xadc.tp3)={vdd} v(xadc.tp4)=0 v(xadc.tp5)={vdd} v(xadc.tp6)={vdd}
.ic v(xadc.tn0)=0 v(xadc.tn1)={vdd} v(xadc.tn2)=0 v(xadc.tn3)={vdd} v(xadc.tn4)=0 v(xadc.tn5)={vdd} v(xadc.tn6)={vdd}

* power-down low throughout
vpd pd_source 0 0

* inputs: -FS, +FS, then 1.5 times full scale
vinp inp_source 0 pwl(0 {vcm-full/2} {first} {vcm-full/2} {first+2n} {vcm+full/2} {second} {vcm+full/2} {second+2n} {vcm+0.75*full})
vinn inn_source 0 pwl(0 {vcm+full/2} {first} {vcm+full/2} {first+2n} {vcm-full/2} {second} {vcm-full/2} {second+2n} {vcm-0.75*full})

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
tran 100p 1.4u
eprvcd ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 code_n3 code_n2 code_n1 code_n0 code_p3 code_p2 code_p1 code_p0 > steps.vcd
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
