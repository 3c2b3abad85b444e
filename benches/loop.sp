* meerkat-phase transconductor local loops
.param vid=0

* supplies and control
vdd vdd 0 {vdd}
vpd pd 0 0

* reference current from a PMOS source
iref refgate 0 10u
xmrd refgate refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs ibias refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 10 kOhm, INN mirrored about the common mode
vcm cm 0 0.6
vip sourcep 0 {0.6+vid/2}
ein sourcen cm sourcep cm -1
rip sourcep inp 10k
rin sourcen inn 10k

* front end
xbias vdd 0 ibias pd pbp pbn nbp nbn mkp_bias
xgm vdd 0 inp inn sp sn xpr xnr pbp pbn nbp nbn mkp_gm
xmir vdd 0 sp sn xp xn pd mkp_mirror

* loop probes at X, return side xpr/xnr, forward side xp/xn
vtp xp xpr dc 0 ac 0
itp 0 xpr dc 0 ac 0
vtn xn xnr dc 0 ac 0
itn 0 xnr dc 0 ac 0

* ring source replica, one set a side, gates on X
* cut from mkp_ring by scripts/ring_replica.py (make replica)
.include build/replica/mkp_ring_sources.sp
xringp vdd 0 xn lown highn mkp_ring_sources
xringn vdd 0 xp lowp highp mkp_ring_sources
* rails held at mid-ramp levels
vlowp lowp 0 0.8
vlown lown 0 0.8
vhighp highp 0 {vdd-0.5}
vhighn highn 0 {vdd-0.5}

.control
set noaskquit

* operating point at zero input, whose plot holds the results below
op

* loop gain at -FS, 0 and +FS, Middlebrook double injection at each X
foreach level 0.5 0.6 0.7
  alter vip dc = $level
  alter @vtp[acmag] = 1
  ac dec 40 100 10g
  alter @vtp[acmag] = 0
  alter @itp[acmag] = 1
  ac dec 40 100 10g
  alter @itp[acmag] = 0
  alter @vtn[acmag] = 1
  ac dec 40 100 10g
  alter @vtn[acmag] = 0
  alter @itn[acmag] = 1
  ac dec 40 100 10g
  alter @itn[acmag] = 0
end

* combine the two injections, T = -A Zi / (Zi + Zo)
setplot op1
set levels = ( 0.5 0.5 0.6 0.6 0.7 0.7 )
set sides = ( p n p n p n )
let pmworst = 360
let run = 1
while run <= 6
  let first = 2*run - 1
  let second = 2*run
  set first = ac$&first
  set second = ac$&second
  set index = $&run
  set side = $sides[$index]
  let vx1 = {$first}.v(x{$side}r)
  let vy1 = {$first}.v(x$side)
  let iy1 = -{$first}.i(vt$side)
  let v2 = {$second}.v(x{$side}r)
  let zi = vy1/iy1
  let zo = v2*(1 - vx1/vy1)
  let gain = vx1/vy1 + zo/zi
  let tloop = -gain*zi/(zi + zo)
  let tmag = mag(tloop)
  let tph = 180/pi*cph(tloop)
  let dcgain = db(tmag[0])
  let k = 0
  while tmag[k] > 1
    let k = k + 1
  end
  let fc = {$first}.frequency[k]
  let pm = 180 + tph[k]
  echo "input $levels[$index] side $side: dc loop gain $&dcgain dB, crossover $&fc Hz, phase margin $&pm deg"
  if pm < pmworst
    let pmworst = pm
  end
  let run = run + 1
end
echo "phase_margin_deg = $&pmworst"

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
