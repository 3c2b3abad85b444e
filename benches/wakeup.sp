* wake-up from power-down
* The run starts from the operating point in power-down, which is the leakage
* equilibrium of a long sleep. The wakeup_short bench covers a short sleep.
.include benches/core_harness.sp

.param vcm=0.6 vid=0 release=0.2u

* power-down released
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

.control
save v(pbp) v(pbn) v(nbp) v(nbn) v(xp) v(xn)
tran 100p 2u

eprvcd dtp0 dtp1 dtp2 dtp3 dtp4 dtp5 dtp6 dtn0 dtn1 dtn2 dtn3 dtn4 dtn5 dtn6 > wakeup.vcd

* Bias lines and X on one time scale, under their own node names
linearize pbp pbn nbp nbn xp xn
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat pbp pbn nbp nbn xp xn
echo "release_us = 0.2"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
