* meerkat-phase front-end headroom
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
* nfet source through its cascode into the falling-ramp rail
vcas cas 0 0.9
xmsnp cascp xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmscp lowp cas cascp 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmsnn cascn xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmscn lown cas cascn 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* static PMOS leg, 1:4 into the rising-ramp source
xmlnp gatep xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmlpp gatep gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspp highp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmlnn gaten xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmlpn gaten gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmspn highn gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
* rails held by the sense sources
vlowp lowp 0 0.5
vlown lown 0 0.5
vhighp highp 0 {vdd-0.5}
vhighn highn 0 {vdd-0.5}

* Device operating points are read by instance name, so this bench runs on the
* schematic alone (signoff sim --schematic, make parts).
.control
set noaskquit

* sweep -FS, 0, +FS and keep the least Vds - Vdsat
save all
save @m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat] @m.xgm.xmtn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgm.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xgm.xmbp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xgm.xmbn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmir.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmir.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
dc vip 0.5 0.7 0.1
let h_mtp = 1000*(v(xgm.tp) - v(sp) - @m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
let h_mtn = 1000*(v(xgm.tn) - v(sn) - @m.xgm.xmtn.msky130_fd_pr__pfet_01v8[vdsat])
let h_mpp = 1000*(v(sp) - v(xp) - @m.xgm.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_mpn = 1000*(v(sn) - v(xn) - @m.xgm.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_mbp = 1000*(v(xp) - v(xgm.bp) - @m.xgm.xmbp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_mbn = 1000*(v(xn) - v(xgm.bn) - @m.xgm.xmbn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_mfp = 1000*(v(sp) - @m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_mfn = 1000*(v(sn) - @m.xmir.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ifp = 1e6*@m.xmir.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = 1e6*@m.xmir.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
print v(inp) v(sp) v(sn) v(xp) v(xn) ifp ifn
print h_mtp h_mtn h_mpp h_mpn h_mbp h_mbn h_mfp h_mfn
let headroom = 1e9
set worstname = none
foreach dev mtp mtn mpp mpn mbp mbn mfp mfn
  let least = vecmin(h_$dev)
  if least < headroom
    let headroom = least
    set worstname = $dev
  end
end
echo "headroom_mv = $&headroom"
echo "headroom_device: $worstname"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
