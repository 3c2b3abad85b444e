* whole-circuit wake-up from power-down
* The run starts from the operating point in power-down, which is the leakage
* equilibrium of a long sleep. The wakeup_short bench covers a short sleep.
.include benches/harness.sp

.param fs=40e6 vcm=0.6 vid=0 release=0.2u

* power-down released
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

.control
save v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
tran 100p 2.5u
eprvcd tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 > wakeup.vcd
linearize v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
echo "release_us = 0.2"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
