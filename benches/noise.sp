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

* ring replica loads with sense sources in the rails
xmsnp senselowp xp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlnp gatep xp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlpp gatep gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspp sensehighp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsnn senselown xn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlnn gaten xn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlpn gaten gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspn sensehighn gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vlowp lowp 0 0.5
vlown lown 0 0.5
vhighp highp 0 {vdd-0.5}
vhighn highn 0 {vdd-0.5}
vsnp senselowp lowp 0
vsnn senselown lown 0
vspp highp sensehighp 0
vspn highn sensehighn 0

* differential ring current, 1 V per uA
bring ring 0 v = 1e6*(i(vsnp) + i(vspp) - i(vsnn) - i(vspn))

.control
set noaskquit

* operating point
op
let itp = -1e6*@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[id]
let ibp = 1e6*@m.xgm.xmbp.msky130_fd_pr__nfet_01v8[id]
let ifp = 1e6*@m.xmir.xmfp.msky130_fd_pr__nfet_01v8[id]
let isnp = 1e6*i(vsnp)
let ispp = 1e6*i(vspp)
let iref = -1e6*i(vdd)
echo "op: MT $&itp MB $&ibp MF $&ifp MSN $&isnp MSP $&ispp supply $&iref uA"
print v(sp) v(xp) v(pbp) v(nbp) v(ibias)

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

* rank the devices, input-referred uVrms
let count = 0
let contrib = vector(48)
set names = ( .m.xgm.xmtp.msky130_fd_pr__pfet_01v8 .m.xgm.xmtn.msky130_fd_pr__pfet_01v8 .m.xgm.xmpp.msky130_fd_pr__pfet_01v8_lvt .m.xgm.xmpn.msky130_fd_pr__pfet_01v8_lvt .m.xgm.xmbp.msky130_fd_pr__nfet_01v8 .m.xgm.xmbn.msky130_fd_pr__nfet_01v8 _r.xgm.xrsp.rbody _r.xgm.xrsn.rbody _r.xgm.xrsp.rhead _r.xgm.xrsn.rhead _r.xgm.xrbp.rbody _r.xgm.xrbn.rbody .m.xmir.xmfp.msky130_fd_pr__nfet_01v8 .m.xmir.xmfn.msky130_fd_pr__nfet_01v8 .m.xmir.xmcp.msky130_fd_pr__nfet_01v8 .m.xmir.xmcn.msky130_fd_pr__nfet_01v8 .m.xmir.xmdp.msky130_fd_pr__nfet_01v8 .m.xmir.xmdn.msky130_fd_pr__nfet_01v8 .m.xbias.xmn0.msky130_fd_pr__nfet_01v8 .m.xbias.xmn1.msky130_fd_pr__nfet_01v8 .m.xbias.xmpd.msky130_fd_pr__pfet_01v8 .m.xbias.xmsi.msky130_fd_pr__pfet_01v8_lvt .m.xbias.xmsg.msky130_fd_pr__pfet_01v8_lvt .m.xbias.xmsl.msky130_fd_pr__nfet_01v8 .m.xbias.xmspp.msky130_fd_pr__nfet_01v8 .m.xbias.xmspn.msky130_fd_pr__nfet_01v8 .m.xbias.xmsnp.msky130_fd_pr__pfet_01v8_lvt .m.xbias.xmsnn.msky130_fd_pr__pfet_01v8_lvt .m.xmsnp.msky130_fd_pr__nfet_01v8 .m.xmsnn.msky130_fd_pr__nfet_01v8 .m.xmlnp.msky130_fd_pr__nfet_01v8 .m.xmlnn.msky130_fd_pr__nfet_01v8 .m.xmlpp.msky130_fd_pr__pfet_01v8_lvt .m.xmlpn.msky130_fd_pr__pfet_01v8_lvt .m.xmspp.msky130_fd_pr__pfet_01v8_lvt .m.xmspn.msky130_fd_pr__pfet_01v8_lvt .m.xmrs.msky130_fd_pr__pfet_01v8 .m.xmrd.msky130_fd_pr__pfet_01v8 )
foreach dev $names
  let contrib[count] = 1e6*onoise_total$dev/gain
  let count = count + 1
end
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
  let position = best + 1
  set pick = $&position
  echo "noise_top$&rank: $names[$pick] $&value uV"
  echo "noise_top{$&rank}_uv = $&value"
  let contrib[best] = -1
  let rank = rank + 1
end
* split the nfet copies and sinks into flicker and thermal parts
let mfflicker = 1e6*onoise_total.m.xmir.xmfp.msky130_fd_pr__nfet_01v8.1overf/gain
let mfthermal = 1e6*onoise_total.m.xmir.xmfp.msky130_fd_pr__nfet_01v8.id/gain
let mbflicker = 1e6*onoise_total.m.xgm.xmbp.msky130_fd_pr__nfet_01v8.1overf/gain
let mbthermal = 1e6*onoise_total.m.xgm.xmbp.msky130_fd_pr__nfet_01v8.id/gain
echo "mf_flicker_uv = $&mfflicker"
echo "mf_thermal_uv = $&mfthermal"
echo "mb_flicker_uv = $&mbflicker"
echo "mb_thermal_uv = $&mbthermal"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
