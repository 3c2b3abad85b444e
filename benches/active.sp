* whole-circuit active current at mid-scale
.include benches/harness.sp

* The current is averaged over 20 clock periods from 2 us, after the wake-up.
.param fs=40e6 vcm=0.6 vid=0 release=50n

* power-down released
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

.control
save vsense_vdd#branch vsense_ib#branch
tran 100p 2.5u

* Average over whole clock periods after wake-up
meas tran ivdd avg vsense_vdd#branch from=2u to=2.5u
meas tran iib avg vsense_ib#branch from=2u to=2.5u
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
