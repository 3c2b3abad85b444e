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
* Ring P runs from XN and ring N from XP, as in the macro, so the names follow the rings.
* nfet source through its cascode into the falling-ramp rail
vcas cas 0 0.9
xmsnp cascp xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmscp senselowp cas cascp 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmsnn cascn xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmscn senselown cas cascn 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* static PMOS leg, 1:4 into the rising-ramp source
xmlnp gatep xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmlpp gatep gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspp sensehighp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmlnn gaten xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmlpn gaten gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspn sensehighn gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
* rails held by the sense sources
vlowp lowp 0 0.5
vlown lown 0 0.5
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

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
