* ring pulling near zero input
.include benches/core_harness.sp

* The rings run from the real front end and bias, with the sampler's input
* devices as load, from the active operating point with the taps held in
* alternate states so that each ring starts at once. -10% and +10% of full
* scale give the expected slope of the P-N frequency difference, then +0.5% is
* held for 5.4 us to show any lock. The +10% window opens 0.4 us after its step,
* because a settling error of 0.05% there moves the expected difference at +0.5%
* by a tenth.
* The difference at +0.5% swings by about 15% with a period near 1.8 us, a
* seventh of the beat period between the rings, so the test window holds three
* of those swings.
.param vcm=0.6 full=0.2 first=0.7u second=1.5u
.ic v(tp0)=0 v(tp1)={vdd} v(tp2)=0 v(tp3)={vdd} v(tp4)=0 v(tp5)={vdd} v(tp6)={vdd}
.ic v(tn0)=0 v(tn1)={vdd} v(tn2)=0 v(tn3)={vdd} v(tn4)=0 v(tn5)={vdd} v(tn6)={vdd}

* inputs: -10%, +10%, then +0.5% of full scale
vinp inp_source 0 pwl(0 {vcm-0.05*full} {first} {vcm-0.05*full} {first+2n} {vcm+0.05*full} {second} {vcm+0.05*full} {second+2n} {vcm+0.0025*full})
vinn inn_source 0 pwl(0 {vcm+0.05*full} {first} {vcm+0.05*full} {first+2n} {vcm-0.05*full} {second} {vcm-0.05*full} {second+2n} {vcm-0.0025*full})

* power-down low throughout
vpd pd_source 0 0

.control
save v(xp) v(xn)
tran 100p 7.2u
eprvcd dtp0 dtn0 > pulling.vcd
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
