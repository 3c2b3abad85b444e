* meerkat-phase transconductor degeneration

* supplies, with the tails, inputs and sinks held off
vdd vdd 0 {vdd}
vtail tail 0 {vdd}
vsink sink 0 0
vin in 0 {vdd}
vxp xp 0 0.5
vxn xn 0 0.5

* test current from SP to SN, SN held at mid-supply
itest feed sp dc 20u
vfeed feed 0 0
vsn sn 0 0.9
xgm vdd 0 in in sp sn xp xn tail tail sink sink mkp_gm

.control
set noaskquit
* a positive and a negative current cancel the leakage of the off devices
dc itest -20u 20u 40u
let rs = (v(sp)[1] - v(sp)[0]) / 40e-3
echo "rs_kohm = $&rs"
print v(sp)

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
