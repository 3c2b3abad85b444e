* meerkat-phase front-end noise by device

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

* Devices are read by instance name, so this bench runs on the schematic alone
* (signoff sim --schematic, make parts). The noise row is judged by the noise bench.
.control
set noaskquit

* replica devices, as placed above
set replica = ( .m.xringp.xmsn.msky130_fd_pr__nfet_01v8_lvt .m.xringp.xmcs.msky130_fd_pr__nfet_01v8 .m.xringp.xmka.msky130_fd_pr__nfet_01v8_lvt .m.xringp.xml.msky130_fd_pr__nfet_01v8_lvt .m.xringp.xmlp.msky130_fd_pr__pfet_01v8_lvt .m.xringp.xmsp.msky130_fd_pr__pfet_01v8_lvt .m.xringp.xmpb.msky130_fd_pr__pfet_01v8_lvt .m.xringp.xmcr.msky130_fd_pr__nfet_01v8 .m.xringp.xmcc.msky130_fd_pr__pfet_01v8_lvt .m.xringn.xmsn.msky130_fd_pr__nfet_01v8_lvt .m.xringn.xmcs.msky130_fd_pr__nfet_01v8 .m.xringn.xmka.msky130_fd_pr__nfet_01v8_lvt .m.xringn.xml.msky130_fd_pr__nfet_01v8_lvt .m.xringn.xmlp.msky130_fd_pr__pfet_01v8_lvt .m.xringn.xmsp.msky130_fd_pr__pfet_01v8_lvt .m.xringn.xmpb.msky130_fd_pr__pfet_01v8_lvt .m.xringn.xmcr.msky130_fd_pr__nfet_01v8 .m.xringn.xmcc.msky130_fd_pr__pfet_01v8_lvt )

* front-end, bias and reference devices
set frontend = ( .m.xgm.xmtp.msky130_fd_pr__pfet_01v8 .m.xgm.xmtn.msky130_fd_pr__pfet_01v8 .m.xgm.xmpp.msky130_fd_pr__pfet_01v8_lvt .m.xgm.xmpn.msky130_fd_pr__pfet_01v8_lvt .m.xgm.xmbp.msky130_fd_pr__nfet_01v8_lvt .m.xgm.xmbn.msky130_fd_pr__nfet_01v8_lvt .m.xgm.xmkp.msky130_fd_pr__nfet_01v8 .m.xgm.xmkq.msky130_fd_pr__nfet_01v8 .m.xgm.xmkn.msky130_fd_pr__nfet_01v8 .m.xgm.xmkm.msky130_fd_pr__nfet_01v8 .m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt .m.xmir.xmfn.msky130_fd_pr__nfet_01v8_lvt .m.xmir.xmdp.msky130_fd_pr__nfet_01v8 .m.xmir.xmdn.msky130_fd_pr__nfet_01v8 .m.xbias.xmn0.msky130_fd_pr__nfet_01v8_lvt .m.xbias.xmf0.msky130_fd_pr__nfet_01v8 .m.xbias.xmk0.msky130_fd_pr__nfet_01v8 .m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt .m.xbias.xmf1.msky130_fd_pr__nfet_01v8 .m.xbias.xmk1.msky130_fd_pr__nfet_01v8 .m.xbias.xmpd.msky130_fd_pr__pfet_01v8 .m.xbias.xmspp.msky130_fd_pr__nfet_01v8 .m.xbias.xmspn.msky130_fd_pr__nfet_01v8 .m.xbias.xmtpp.msky130_fd_pr__pfet_01v8 .m.xbias.xmtpn.msky130_fd_pr__pfet_01v8 .m.xbias.xmupp.msky130_fd_pr__pfet_01v8 .m.xbias.xmupn.msky130_fd_pr__pfet_01v8 .m.xbias.xmip.msky130_fd_pr__pfet_01v8_hvt .m.xbias.xmin.msky130_fd_pr__nfet_01v8 .m.xmrs.msky130_fd_pr__pfet_01v8 .m.xmrd.msky130_fd_pr__pfet_01v8 )
set resistors = ( _r.xgm.xrsp _r.xgm.xrsn _r.xgm.xrtp _r.xgm.xrtn _r.xgm.xrbp _r.xgm.xrbn _r.xbias.xrd _r.xbias.xr0 _r.xbias.xr1 _r.xbias.xrnp _r.xbias.xrnn )

* operating point at zero input
op
let mt = -1e6*@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[id]
let mb = 1e6*@m.xgm.xmbp.msky130_fd_pr__nfet_01v8_lvt[id]
let mf = 1e6*@m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let msn = -1e6*i(vsnp)
let msp = -1e6*i(vspp)
let supply = -1e6*i(vdd)
echo "op: MT $&mt MB $&mb MF $&mf MSN $&msn MSP $&msp VDD $&supply uA"
print v(sp) v(xp) v(pbp) v(nbp) v(ibias)
echo "i0_ua = $&mf"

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

* transconductance from a DC step of +-10 mV differential, and from Rs alone
alter vip dc = 0.605
op
let ringhigh = v(ring)
let rs = 2*(v(sp) - v(xgm.sm))/@r.xgm.xrsp.rbody[i]
alter vip dc = 0.595
op
let gmdc = (op2.ringhigh - v(ring))/0.02
let gmrs = 4e6/op2.rs
let gmratio = gmdc/gmrs
let rskohm = op2.rs/1000
echo "rs_kohm = $&rskohm"
echo "gm_ua_per_v = $&gmdc"
echo "gm_rs_ua_per_v = $&gmrs"
echo "gm_ratio = $&gmratio"
alter vip dc = 0.6

* output noise of the ring difference, then refer to the input
noise v(ring) vip dec 20 100 100k 1
let gain = abs(op3.gmdc)
let vn = 1e6*onoise_total/gain
echo "vn_uvrms = $&vn"

* input-referred uVrms of every device, with flicker and thermal parts
set names = ( $replica $frontend $resistors )
let count = 0
let contrib = vector(64)
let flicker = vector(64)
let thermal = vector(64)
foreach dev $replica $frontend
  let contrib[count] = 1e6*onoise_total$dev/gain
  let flicker[count] = 1e6*onoise_total{$dev}.1overf/gain
  let thermal[count] = 1e6*onoise_total{$dev}.id/gain
  let count = count + 1
end
foreach dev $resistors
  let contrib[count] = 1e6*sqrt(onoise_total{$dev}.rbody^2 + onoise_total{$dev}.rhead^2)/gain
  let thermal[count] = 1e6*sqrt(onoise_total{$dev}.rbody_thermal^2 + onoise_total{$dev}.rhead_thermal^2)/gain
  let flicker[count] = 1e6*sqrt(onoise_total{$dev}.rbody_1overf^2 + onoise_total{$dev}.rhead_1overf^2)/gain
  let count = count + 1
end

* the listed devices must account for the whole
let listed = 0
let index = 0
while index < count
  let listed = listed + contrib[index]^2
  let index = index + 1
end
let unlisted = sqrt(abs(vn^2 - listed))
echo "unlisted_uv = $&unlisted"

* five largest, then every device above 1 uV
let rank = 1
while rank <= 5
  let best = 0
  let index = 0
  while index < count
    if contrib[index] > contrib[best]
      let best = index
    end
    let index = index + 1
  end
  let value = contrib[best]
  let part1 = flicker[best]
  let part2 = thermal[best]
  let position = best + 1
  set pick = $&position
  echo "noise_top$&rank: $names[$pick] $&value uV (flicker $&part1, thermal $&part2)"
  echo "noise_top{$&rank}_uv = $&value"
  echo "noise_top{$&rank}_flicker_uv = $&part1"
  echo "noise_top{$&rank}_thermal_uv = $&part2"
  let contrib[best] = -contrib[best]
  let rank = rank + 1
end
let index = 0
while index < count
  let value = abs(contrib[index])
  if value > 1
    let position = index + 1
    set pick = $&position
    let part1 = flicker[index]
    let part2 = thermal[index]
    echo "device: $names[$pick] $&value uV (flicker $&part1, thermal $&part2)"
  end
  let index = index + 1
end

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
