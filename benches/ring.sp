* one starved ring from a replica of MF
vdd vdd 0 {vdd}
vss vss 0 0
vring vdd vddring 0

* power-down released at 50 ns
vpd pdsource 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pdsource pd 1k

* ring current through a replica of MF, pulled to VSS in power-down as the mirror does
iring vdd x 30u
xmf x x vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xring vddring vss x pd t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 mkp_ring

* SAFF inputs, 3 fF gate and 2 fF wire-load estimate a tap
ct0 t0 vss 5f
ct1 t1 vss 5f
ct2 t2 vss 5f
ct3 t3 vss 5f
ct4 t4 vss 5f
ct5 t5 vss 5f
ct6 t6 vss 5f
cb0 b0 vss 5f
cb1 b1 vss 5f
cb2 b2 vss 5f
cb3 b3 vss 5f
cb4 b4 vss 5f
cb5 b5 vss 5f
cb6 b6 vss 5f

.control
set num_threads=1
save v(vdd) v(t3) i(vring)

* run at 15 uA
alter iring dc=15u
tran 0.05n 1.15u 0 0.2n
let half = v(vdd)[0]/2
meas tran first when v(t3)=$&half rise=1 td=0.5u
meas tran last when v(t3)=$&half rise=5 td=0.5u
let f15 = 4/(last-first)/1e6
let settled = (last-first)/4
meas tran edge1 when v(t3)=$&half rise=1 td=50n
meas tran edge2 when v(t3)=$&half rise=2 td=50n
meas tran edge10 when v(t3)=$&half rise=10 td=50n
meas tran edge11 when v(t3)=$&half rise=11 td=50n
let err1_15 = 100*((edge2-edge1)/settled - 1)
let err10_15 = 100*((edge11-edge10)/settled - 1)
meas tran ivdd avg i(vring) from=0.5u to=$&last
let iring15 = ivdd*1e6
set f15 = $&f15
set err1_15 = $&err1_15
set iring15 = $&iring15
echo "f15: $&f15 MHz, first period $&err1_15 %, tenth $&err10_15 %, supply $&iring15 uA"

* run at 30 uA
alter iring dc=30u
tran 0.05n 0.95u 0 0.2n
let half = v(vdd)[0]/2
meas tran first when v(t3)=$&half rise=1 td=0.5u
meas tran last when v(t3)=$&half rise=7 td=0.5u
let f30 = 6/(last-first)/1e6
let settled = (last-first)/6
meas tran edge1 when v(t3)=$&half rise=1 td=50n
meas tran edge2 when v(t3)=$&half rise=2 td=50n
meas tran edge10 when v(t3)=$&half rise=10 td=50n
meas tran edge11 when v(t3)=$&half rise=11 td=50n
let err1_30 = 100*((edge2-edge1)/settled - 1)
let err10_30 = 100*((edge11-edge10)/settled - 1)
meas tran ivdd avg i(vring) from=0.5u to=$&last
let iring30 = ivdd*1e6
set f30 = $&f30
set err1_30 = $&err1_30
set iring30 = $&iring30
echo "f30: $&f30 MHz, first period $&err1_30 %, tenth $&err10_30 %, supply $&iring30 uA"

* run at 45 uA
alter iring dc=45u
tran 0.05n 0.9u 0 0.2n
let half = v(vdd)[0]/2
meas tran first when v(t3)=$&half rise=1 td=0.5u
meas tran last when v(t3)=$&half rise=9 td=0.5u
let f45 = 8/(last-first)/1e6
let settled = (last-first)/8
meas tran edge1 when v(t3)=$&half rise=1 td=50n
meas tran edge2 when v(t3)=$&half rise=2 td=50n
meas tran edge10 when v(t3)=$&half rise=10 td=50n
meas tran edge11 when v(t3)=$&half rise=11 td=50n
let err1_45 = 100*((edge2-edge1)/settled - 1)
let err10_45 = 100*((edge11-edge10)/settled - 1)
meas tran ivdd avg i(vring) from=0.5u to=$&last
let iring45 = ivdd*1e6
set f45 = $&f45
set err1_45 = $&err1_45
set iring45 = $&iring45
echo "f45: $&f45 MHz, first period $&err1_45 %, tenth $&err10_45 %, supply $&iring45 uA"

* print figures
let nonlin = 100*($f30 - ($f15 + $f45)/2)/($f45 - $f15)
echo "f15_mhz = $f15"
echo "f30_mhz = $f30"
echo "f45_mhz = $f45"
echo "nonlin_pct = $&nonlin"
echo "i_ring_ua = $iring30"
echo "first_period_err_pct = $err1_30"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
