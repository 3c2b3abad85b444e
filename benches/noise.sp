* meerkat-phase front-end noise

* supplies and control
vdd vdd 0 {vdd}
vpd pd 0 0

* reference current from a PMOS source
iref refgate 0 10u
xmrd refgate refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs ibias refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through noiseless 10 kOhm, the noise row excludes the source
vcm cm 0 0.6
vip sourcep 0 dc 0.6 ac 0.5
ein sourcen cm sourcep cm -1
rip sourcep inp 10k noisy=0
rin sourcen inn 10k noisy=0

* front end
xbias vdd 0 ibias pd pbp pbn nbp nbn mkp_bias
xgm vdd 0 inp inn sp sn xp xn pbp pbn nbp nbn mkp_gm
xmir vdd 0 sp sn xp xn pd mkp_mirror

* ring source replica, one set a side, gates on X
* Ring P runs from XN and ring N from XP, as in the macro, so the names follow the
* rings. The replica is cut from mkp_ring by scripts/ring_replica.py (make replica).
.include build/replica/mkp_ring_sources.sp
xringp vdd 0 xn senselowp sensehighp mkp_ring_sources
xringn vdd 0 xp senselown sensehighn mkp_ring_sources
* rails held by the sense sources, at mid-ramp levels
vlowp lowp 0 0.8
vlown lown 0 0.8
vhighp highp 0 {vdd-0.5}
vhighn highn 0 {vdd-0.5}
vsnp senselowp lowp 0
vsnn senselown lown 0
vspp highp sensehighp 0
vspn highn sensehighn 0

* ring current difference, P minus N, 1 V per uA
bring ring 0 v = 1e6*(i(vsnn) + i(vspn) - i(vsnp) - i(vspp))

.control
set noaskquit

* operating point at zero input
op
let msn = -1e6*i(vsnp)
let msp = -1e6*i(vspp)
let supply = -1e6*i(vdd)
echo "op: MSN $&msn MSP $&msp VDD $&supply uA"
print v(sp) v(xp) v(pbp) v(nbp) v(ibias)
echo "i0_ua = $&msn"

* ring source currents over twice full scale
dc vip 0.4 0.8 0.05
let nsourcep = -1e6*i(vsnp)
let psourcep = -1e6*i(vspp)
let nsourcen = -1e6*i(vsnn)
let psourcen = -1e6*i(vspn)
let vid = 2*(v(sourcep) - 0.6)
print vid nsourcep psourcep nsourcen psourcen
let swing = (nsourcep[6] + psourcep[6] - nsourcep[2] - psourcep[2])/4
echo "fs_swing_ua = $&swing"
echo "twice full scale, ring P nfet and pfet source, ring N nfet and pfet source, uA:"
foreach point 0 8
  let a = nsourcep[$point]
  let b = psourcep[$point]
  let c = nsourcen[$point]
  let d = psourcen[$point]
  let e = vid[$point]
  echo "  vid $&e V: $&a $&b $&c $&d"
end
let overload = vecmax(nsourcep)
if vecmax(psourcep) > overload
  let overload = vecmax(psourcep)
end
echo "overload_ua = $&overload"

* transconductance from a DC step of +-10 mV differential
alter vip dc = 0.605
op
let ringhigh = v(ring)
alter vip dc = 0.595
op
let gmdc = (op2.ringhigh - v(ring))/0.02
echo "gm_ua_per_v = $&gmdc"
alter vip dc = 0.6

* output noise of the ring difference, then refer to the input
noise v(ring) vip dec 20 100 100k 1
let gain = abs(op3.gmdc)
let vn = 1e6*onoise_total/gain
echo "vn_uvrms = $&vn"

* input-referred density for the datasheet's plot
set gainvalue = "$&gain"
setplot previous
let density_nv = 1e9*onoise_spectrum/$gainvalue
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density_nv

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
