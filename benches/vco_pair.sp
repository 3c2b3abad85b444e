* meerkat-phase two-ring VCO, both rings at 30 uA

* supplies, power-down released after 20 ns
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* each X from its own diode of MSN's geometry
irefp vdd xp dc 30u
xmrefp xp xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
irefn vdd xn dc 30u
xmrefn xn xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xvco vdd 0 xp xn pd tp0 tp1 tp2 tp3 tp4 tp5 tp6 bp0 bp1 bp2 bp3 bp4 bp5 bp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 mkp_vco

* taps loaded by the latches' input devices, which have no layout yet
xlpt0 0 tp0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb0 0 bp0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt1 0 tp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb1 0 bp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt2 0 tp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb2 0 bp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt3 0 tp3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb3 0 bp3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt4 0 tp4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb4 0 bp4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt5 0 tp5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb5 0 bp5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpt6 0 tp6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb6 0 bp6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt0 0 tn0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb0 0 bn0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt1 0 tn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb1 0 bn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt2 0 tn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb2 0 bn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt3 0 tn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb3 0 bn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt4 0 tn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb4 0 bn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt5 0 tn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb5 0 bn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnt6 0 tn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnb6 0 bn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire-load estimates between the rings and the sampler bank
cpt0 tp0 0 2f
cpt1 tp1 0 2f
cpt2 tp2 0 2f
cpt3 tp3 0 2f
cpt4 tp4 0 2f
cpt5 tp5 0 2f
cpt6 tp6 0 2f
cpb0 bp0 0 2f
cpb1 bp1 0 2f
cpb2 bp2 0 2f
cpb3 bp3 0 2f
cpb4 bp4 0 2f
cpb5 bp5 0 2f
cpb6 bp6 0 2f
cnt0 tn0 0 2f
cnt1 tn1 0 2f
cnt2 tn2 0 2f
cnt3 tn3 0 2f
cnt4 tn4 0 2f
cnt5 tn5 0 2f
cnt6 tn6 0 2f
cnb0 bn0 0 2f
cnb1 bn1 0 2f
cnb2 bn2 0 2f
cnb3 bn3 0 2f
cnb4 bn4 0 2f
cnb5 bn5 0 2f
cnb6 bn6 0 2f

.control
set noaskquit
option klu
* off devices at -40 C leave nodes with no conductance in power-down; a 1 TOhm shunt per node
* keeps the operating point solvable
option rshunt=1e12
save v(tp0) v(tn0) v(vdd)
tran 0.1n 0.9u

* whole periods of each ring from 0.4 us
let half = v(vdd)[0] / 2
meas tran pa when v(tp0)=$&half rise=1 td=400n
meas tran pb when v(tp0)=$&half rise=9 td=400n
meas tran na when v(tn0)=$&half rise=1 td=400n
meas tran nb when v(tn0)=$&half rise=9 td=400n
let fp = 8 / (pb - pa) / 1e6
let fn = 8 / (nb - na) / 1e6
let offset = 200 * abs(fp - fn) / (fp + fn)
echo "fp_mhz = $&fp"
echo "fn_mhz = $&fn"
echo "offset_pct = $&offset"

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
