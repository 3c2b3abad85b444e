* meerkat-phase feedback pair matching

* supplies and control
vdd vdd 0 {vdd}
vpd pd 0 0

* MFP as a diode at the test current, MFN's gate on the same node
isp vdd feed dc 30u
vsp feed sp 0
vgate sp gate 0
xmir vdd 0 sp sn gate gate pd mkp_mirror

* MFN's drain held at MFP's drain voltage
esn sn 0 sp 0 1

.control
set noaskquit
dc isp 15u 45u 15u
let error = 100 * (-i(esn) - i(vsp)) / i(vsp)
let worst = vecmax(abs(error))
let offset = error[1]
let vgs = v(gate)[1]
echo "error_pct = $&worst"
echo "offset_pct = $&offset"
echo "vgs_v = $&vgs"
print error v(gate)

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
