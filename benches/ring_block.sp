* meerkat-phase ring on its own

* supplies, power-down released after 20 ns
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* X from a diode of MSN's geometry
iref vdd x dc 30u
xmref x x 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xring vdd 0 x pd t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 mkp_ring

* taps loaded by the latches' input devices, which have no layout yet
xlt0 0 t0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb0 0 b0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt1 0 t1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb1 0 b1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt2 0 t2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb2 0 b2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt3 0 t3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb3 0 b3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt4 0 t4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb4 0 b4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt5 0 t5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb5 0 b5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlt6 0 t6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb6 0 b6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire-load estimates between the ring and the sampler bank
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

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
