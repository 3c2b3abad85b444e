* meerkat-phase ring on its own, taps loaded by the sampler's latches

* supplies, power-down released after 20 ns
* The latches' supply rises over the first 5 ns, so that the operating point is taken with
* them off: their set-reset latches have no operating point of their own at ss.
vdd vdd 0 {vdd}
vlogic vddl 0 pwl(0 0 5n {vdd})
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* X from a diode of MSN's geometry
iref vdd x dc 30u
xmref x x 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xring vdd 0 x pd t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 mkp_ring

* one latch on every tap pair, clocked at 40 MHz through the clock driver
vclk clksrc 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
rclk clksrc clk 500
xdrv vddl 0 clk pd ck mkp_clkdrv
xs0 vddl 0 ck t0 b0 q0 qb0 mkp_saff
xs1 vddl 0 ck t1 b1 q1 qb1 mkp_saff
xs2 vddl 0 ck t2 b2 q2 qb2 mkp_saff
xs3 vddl 0 ck t3 b3 q3 qb3 mkp_saff
xs4 vddl 0 ck t4 b4 q4 qb4 mkp_saff
xs5 vddl 0 ck t5 b5 q5 qb5 mkp_saff
xs6 vddl 0 ck t6 b6 q6 qb6 mkp_saff

* wire-load estimates between the ring and the sampler bank, which is not drawn yet
cck ck 0 20f
ct0 t0 0 2f
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f
ct5 t5 0 2f
ct6 t6 0 2f
cb0 b0 0 2f
cb1 b1 0 2f
cb2 b2 0 2f
cb3 b3 0 2f
cb4 b4 0 2f
cb5 b5 0 2f
cb6 b6 0 2f

* latch outputs loaded as logic inputs
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f

.control
set noaskquit
option klu
* off devices at -40 C leave nodes with no conductance in power-down; a 1 TOhm shunt per node
* keeps the operating point solvable
option rshunt=1e12
save v(t0) v(vdd)

* four periods of T0 from 0.6 us, at each ring current
foreach level 15 30 45
  echo "ring_block: $level uA"
  let current = $level * 1e-6
  alter iref dc = $&current
  tran 0.1n 1.3u
  let half = v(vdd)[0] / 2
  meas tran tstart when v(t0)=$&half rise=1 td=600n
  meas tran tstop when v(t0)=$&half rise=5 td=600n
  let frequency = 4 / (tstop - tstart) / 1e6
  set f$level = "$&frequency"
  destroy all
end

* frequencies and the span over the current window
echo "f15_mhz = $f15"
echo "f30_mhz = $f30"
echo "f45_mhz = $f45"
let span = $f45 - $f15
echo "span_mhz = $&span"
.endc
.end
