One starved ring loaded by its samplers

* supplies, the ring on its own. The samplers' supply rises over the first 5 ns, so that
* every operating point is taken with it off: their set-reset latches have no operating
* point of their own at ss.
vdd vdd 0 {vdd}
vss vss 0 0
vring vdd vddring 0
vlogic vddl 0 pwl(0 0 5n {vdd})

* power-down released at 20 ns, asserted again at 2.8 us for the leakage window
vpd pdsource 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 2800n 0 2800.2n {vdd})
rpd pdsource pd 1k

* replica of MF with the mirror's power-down clamp, whose gate follows PD in the transient
* and is released on its own for the operating points of X
xmf x x vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmpd x pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpdx pdxsource 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 2800n 0 2800.2n {vdd})
rpdx pdxsource pdx 1k

* Ring current into the replica. The control section rewrites this waveform: each step
* carries the charge that moves X to its new level, so X settles in a few ns instead of
* several 80 ns time constants of 25 pF on the replica's gm.
iring vdd x pwl(0 30u 1u 30u)
* probe for the capacitance of X, idle in the transient
iprobe vss x dc 0 ac 1

xring vddring vss x pd t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 b6 mkp_ring

* samplers on every tap pair, clocked at 40 MHz through the clock driver
vclk clksrc 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
rclk clksrc clk 500
xdrv vddl vss clk pd ck mkp_clkdrv
xs0 vddl vss ck t0 b0 q0 qb0 mkp_saff
xs1 vddl vss ck t1 b1 q1 qb1 mkp_saff
xs2 vddl vss ck t2 b2 q2 qb2 mkp_saff
xs3 vddl vss ck t3 b3 q3 qb3 mkp_saff
xs4 vddl vss ck t4 b4 q4 qb4 mkp_saff
xs5 vddl vss ck t5 b5 q5 qb5 mkp_saff
xs6 vddl vss ck t6 b6 q6 qb6 mkp_saff

* wire-load estimates, half the sampler's clock spine
cck ck vss 20f
ct0 t0 vss 2f
ct1 t1 vss 2f
ct2 t2 vss 2f
ct3 t3 vss 2f
ct4 t4 vss 2f
ct5 t5 vss 2f
ct6 t6 vss 2f
cb0 b0 vss 2f
cb1 b1 vss 2f
cb2 b2 vss 2f
cb3 b3 vss 2f
cb4 b4 vss 2f
cb5 b5 vss 2f
cb6 b6 vss 2f

* latch outputs loaded as logic inputs
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f

.control
set num_threads=1
option klu
option reltol=1e-4
* off devices at -40 C leave nodes with no conductance in power-down; a 1 TOhm shunt per node
* (about 2 pA each) keeps the operating points solvable
option rshunt=1e12

* supply, as set by the corner
let vsup = @vdd[dc]
set vsup = "$&vsup"

* X against the ring current and its capacitance at 1 MHz, from operating points with the
* ring held in power-down and X released (X carries no DC current into the ring, and an
* oscillating ring has no operating point)
echo "ring: operating points of X"
alter @vpd[pwl] = [ 0 $vsup 1u $vsup ]
alter @vpdx[pwl] = [ 0 0 1u 0 ]
set opi = ( )
set opv = ( )
set opc = ( )
set opv2 = ( )
foreach lev 0.1 1 5 15 30 13.8 19.2 24.6 35.4 40.8 46.2 60
  let ival = $lev*1e-6
  set ivs = "$&ival"
  alter @iring[pwl] = [ 0 $ivs 1u $ivs ]
  op
  let vx = v(x)
  set vx = "$&vx"
  ac lin 1 1e6 1e6
  let cx = imag(1/v(x))/(2*pi*1e6)
  set cxs = "$&cx"
  let ival2 = 1.02*ival
  set ivs2 = "$&ival2"
  alter @iring[pwl] = [ 0 $ivs2 1u $ivs2 ]
  op
  let vx2 = v(x)
  set vx2 = "$&vx2"
  set opi = ( $opi $ivs )
  set opv = ( $opv $vx )
  set opv2 = ( $opv2 $vx2 )
  set opc = ( $opc $cxs )
end

* X in power-down at 30 uA, held low by the mirror's clamp
alter @vpdx[pwl] = [ 0 $vsup 1u $vsup ]
alter @iring[pwl] = [ 0 30u 1u 30u ]
op
let vx = v(x)
set vpdx = "$&vx"
ac lin 1 1e6 1e6
let cx = imag(1/v(x))/(2*pi*1e6)
set cpdx = "$&cx"

* Wake-up: X ramps from its clamped level to its level at 30 uA over 30 ns, and the
* source carries the replica's current plus the charge of X at each operating point.
let tr = 20.2e-9
let tw = 30e-9
let v30 = $opv[5]
let dv = v30 - $vpdx
let i30 = $opi[5]
let p1 = i30 + $cpdx*dv/tw
set wave = ( 0 $&i30 $&tr $&p1 )
foreach k 1 2 3 4 5
  let frac = ($opv[$k] - $vpdx)/dv
  if frac > 0
    let tk = tr + tw*frac
    let ik = $opi[$k] + $opc[$k]*dv/tw
    set wave = ( $wave $&tk $&ik )
  end
end
let tk = tr + tw + 0.1e-9
set wave = ( $wave $&tk $&i30 )

* level steps, each with the charge that moves X between its two levels in 10 ns
let tp = 10e-9
set prev = 5
foreach k 6 7 8 9 10 11 12
  let ts = 740e-9
  if $k = 7
    let ts = 1240e-9
  end
  if $k = 8
    let ts = 1620e-9
  end
  if $k = 9
    let ts = 1930e-9
  end
  if $k = 10
    let ts = 2180e-9
  end
  if $k = 11
    let ts = 2410e-9
  end
  if $k = 12
    let ts = 2620e-9
  end
  let dq = ($opc[$prev] + $opc[$k])/2*($opv[$k] - $opv[$prev])
  let ia = $opi[$prev]
  let ib = $opi[$k]
  let t1 = ts + 0.1e-9
  let i1 = ia + dq/tp
  let t2 = ts + tp
  let i2 = ib + dq/tp
  let t3 = t2 + 0.1e-9
  set wave = ( $wave $&ts $&ia $&t1 $&i1 $&t2 $&i2 $&t3 $&ib )
  set prev = $k
end
* no ring current in power-down, as with the front end's tails off
set wave = ( $wave 2800n $opi[12] 2801n 0 4u 0 )
alter @iring[pwl] = [ $wave ]
alter @vpd[pwl] = [ 0 $vsup 20n $vsup 20.2n 0 2800n 0 2800.2n $vsup ]
alter @vpdx[pwl] = [ 0 $vsup 20n $vsup 20.2n 0 2800n 0 2800.2n $vsup ]

* one transient: wake-up and f0 at 30 uA, the levels, then power-down
echo "ring: transient of 3 us"
save v(t3) v(x) i(vring)
tran 40p 3000n 0 40p
let half = $vsup/2

* wake-up: first period and the one ten periods later, against the settled period
meas tran e1 when v(t3)=$&half rise=1 from=20n
meas tran e2 when v(t3)=$&half rise=2 from=20n
meas tran e10 when v(t3)=$&half rise=10 from=20n
meas tran e11 when v(t3)=$&half rise=11 from=20n

* frequency over the whole periods of each window, from 100 ns after its step
* X still settles a little after each step, so each frequency is moved from the current
* that X's mean over the window stands for to the level itself
* A window without two whole periods leaves no figure to print
set ok = 1
let fmeas = vector(8)
set wfrom = ( 450 840 1340 1720 2030 2280 2510 2720 )
set wto = ( 740 1240 1620 1930 2180 2410 2620 2800 )
set wop = ( 5 6 7 8 9 10 11 12 )
foreach n 1 2 3 4 5 6 7 8
  let tfrom = $wfrom[$n]*1e-9
  let tto = $wto[$n]*1e-9
  let wa = 0
  let wb = 0
  let wl = 0
  meas tran wa when v(t3)=$&half rise=1 from=$&tfrom
  meas tran wb when v(t3)=$&half rise=2 from=$&tfrom
  meas tran wl when v(t3)=$&half rise=LAST from=$&tfrom to=$&tto
  if wa < tfrom or wb <= wa or wl <= wb
    set ok = 0
    let wl = wb + 1e-9
  end
  meas tran vxm avg v(x) from=$&wa to=$&wl
  let nper = floor((wl - wa)/(wb - wa) + 0.5)
  let fw = nper/(wl - wa)
  set kop = $wop[$n]
  let ilev = $opi[$kop]
  let vlev = $opv[$kop]
  let gmx = 0.02*ilev/($opv2[$kop] - vlev)
  let ieff = ilev + gmx*(vxm - vlev)
  let fmeas[$n - 1] = fw*ilev/ieff
  if $n = 1
    meas tran iavg avg i(vring) from=$&wa to=$&wl
  end
end
let iring30 = iavg*1e6
let settledp = 1/fmeas[0]
let err1 = 100*((e2 - e1)/settledp - 1)
let err10 = 100*((e11 - e10)/settledp - 1)

* power-down current after 150 ns in power-down
meas tran ipdavg avg i(vring) from=2950n to=3000n
let ipd = ipdavg*1e6

* least-squares cubic in d = I/30 - 1; the levels are symmetric, so even and odd
* coefficients come from two separate 2 x 2 systems
let fl = vector(7)
let dl = vector(7)
let fl[0] = fmeas[1]
let fl[1] = fmeas[2]
let fl[2] = fmeas[3]
let fl[3] = fmeas[0]
let fl[4] = fmeas[4]
let fl[5] = fmeas[5]
let fl[6] = fmeas[6]
let dl[0] = 13.8/30 - 1
let dl[1] = 19.2/30 - 1
let dl[2] = 24.6/30 - 1
let dl[3] = 0
let dl[4] = 35.4/30 - 1
let dl[5] = 40.8/30 - 1
let dl[6] = 46.2/30 - 1
let s2 = 7*mean(dl^2)
let s4 = 7*mean(dl^4)
let s6 = 7*mean(dl^6)
let y0 = 7*mean(fl)
let y1 = 7*mean(fl*dl)
let y2 = 7*mean(fl*dl^2)
let y3 = 7*mean(fl*dl^3)
let a0 = (y0*s4 - y2*s2)/(7*s4 - s2*s2)
let a2 = (7*y2 - s2*y0)/(7*s4 - s2*s2)
let a1 = (y1*s6 - y3*s4)/(s2*s6 - s4*s4)
let a3 = (s2*y3 - s4*y1)/(s2*s6 - s4*s4)
let c1 = a1/a0
let c2 = a2/a0
let c3 = a3/a0
let c31 = c3/c1

* window ends of the tt and ss current windows from the fit, and the spans
let d1 = 15.5/30 - 1
let d2 = 44.5/30 - 1
let d3 = 16.8/30 - 1
let d4 = 43.2/30 - 1
let ftt1 = (a0 + a1*d1 + a2*d1^2 + a3*d1^3)/1e6
let ftt2 = (a0 + a1*d2 + a2*d2^2 + a3*d2^3)/1e6
let fss1 = (a0 + a1*d3 + a2*d3^2 + a3*d3^3)/1e6
let fss2 = (a0 + a1*d4 + a2*d4^2 + a3*d4^3)/1e6
let f0m = fmeas[0]/1e6
let f138 = fmeas[1]/1e6
let f462 = fmeas[6]/1e6
let f60 = fmeas[7]/1e6
let f192 = fmeas[2]/1e6
let f246 = fmeas[3]/1e6
let f354 = fmeas[4]/1e6
let f408 = fmeas[5]/1e6
let span138 = f462 - f138
let span155 = ftt2 - ftt1
let span168 = fss2 - fss1

* print figures
if $ok = 0
  echo "ring: a window held no two whole periods, so no figure is printed"
else
  echo "f0_mhz = $&f0m"
  echo "f138_mhz = $&f138"
  echo "f192_mhz = $&f192"
  echo "f246_mhz = $&f246"
  echo "f354_mhz = $&f354"
  echo "f408_mhz = $&f408"
  echo "f462_mhz = $&f462"
  echo "f155_mhz = $&ftt1"
  echo "f445_mhz = $&ftt2"
  echo "f168_mhz = $&fss1"
  echo "f432_mhz = $&fss2"
  echo "span_138_462_mhz = $&span138"
  echo "span_155_445_mhz = $&span155"
  echo "span_168_432_mhz = $&span168"
  echo "f60_mhz = $&f60"
  echo "c1 = $&c1"
  echo "c2 = $&c2"
  echo "c3 = $&c3"
  echo "c3_over_c1 = $&c31"
  echo "i_ring_ua = $&iring30"
  echo "first_period_err_pct = $&err1"
  echo "tenth_period_err_pct = $&err10"
  echo "ipd_ua = $&ipd"
end
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
