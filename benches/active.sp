* whole-circuit active current at mid-scale
.include benches/harness.sp

* The run starts from the active operating point, with the taps held in
* alternate states so that each ring starts at once. The current is averaged
* over 20 clock periods from 0.3 us.
.param fs=40e6 vcm=0.6 vid=0
.ic v(xadc.tp0)=0 v(xadc.tp1)={vdd} v(xadc.tp2)=0 v(xadc.tp3)={vdd} v(xadc.tp4)=0 v(xadc.tp5)={vdd} v(xadc.tp6)={vdd}
.ic v(xadc.tn0)=0 v(xadc.tn1)={vdd} v(xadc.tn2)=0 v(xadc.tn3)={vdd} v(xadc.tn4)=0 v(xadc.tn5)={vdd} v(xadc.tn6)={vdd}

* power-down low throughout
vpd pd_source 0 0

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

.control
save vsense_vdd#branch vsense_ib#branch
tran 100p 0.8u

* Average over whole clock periods
meas tran ivdd avg vsense_vdd#branch from=0.3u to=0.8u
meas tran iib avg vsense_ib#branch from=0.3u to=0.8u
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
