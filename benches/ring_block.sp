* meerkat-phase ring on its own

* supplies, power-down released after 20 ns
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* X from a diode copy of the ring's nfet source at 30 uA
iref vdd x dc 30u
xmref x x 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xring vdd 0 x pd t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 mkp_ring

.control
set noaskquit
save v(t0) v(b0) v(vdd) i(vdd)
tran 0.1n 1.5u

* ten periods of T0 after the start-up
let half = v(vdd)[0] / 2
meas tran tstart when v(t0)=$&half rise=6
meas tran tstop when v(t0)=$&half rise=16
let f30 = 10 / (tstop - tstart) / 1e6
echo "f30_mhz = $&f30"
.endc
.end
