* whole-circuit wake-up after a short sleep
* The macro runs for 2 us, sleeps for 1 us and is released at 3 us, so that the
* bias lines start from their charge after a short sleep rather than from the
* leakage equilibrium of the wakeup bench.
.include benches/harness.sp

.param fs=40e6 vcm=0.6 vid=0 release=50n sleep=2u wake=3u

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

* power-down released, asserted again and released once more
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0 {sleep} 0 {sleep+1n} {vdd} {wake} {vdd} {wake+1n} 0)

.control
save v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
tran 100p 5.7u
eprvcd tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 > wakeup.vcd
linearize v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(xadc.pbp) v(xadc.pbn) v(xadc.nbp) v(xadc.nbn) v(xadc.xp) v(xadc.xn)
echo "release_us = 3"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
