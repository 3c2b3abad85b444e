* whole-circuit power-down current
.include benches/harness.sp

.param fs=40e6 vcm=0.6 vid=0

* power-down held, clock running
vpd pd_source 0 {vdd}

* inputs at zero
vinp inp_source 0 {vcm+vid/2}
vinn inn_source 0 {vcm-vid/2}

.control
save vsense_vdd#branch vsense_ib#branch
tran 100p 1.5u 0 1n

* Average both pins once the nodes have settled
meas tran ivdd avg vsense_vdd#branch from=0.5u to=1.5u
meas tran iib avg vsense_ib#branch from=0.5u to=1.5u
let ipd = (ivdd + iib)*1e6
let ivdd_ua = ivdd*1e6
let iib_ua = iib*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "iibias_ua = $&iib_ua"
echo "ipd_ua = $&ipd"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
