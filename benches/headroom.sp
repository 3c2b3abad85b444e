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
* cut from mkp_ring by scripts/ring_replica.py (make replica)
.include build/replica/mkp_ring_sources.sp
xringp vdd 0 xn lown highn mkp_ring_sources
xringn vdd 0 xp lowp highp mkp_ring_sources
* rails held at mid-ramp levels
vlowp lowp 0 0.8
vlown lown 0 0.8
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
let found = 0
set worstname = none
foreach dev mtp mtn mpp mpn mbp mbn mfp mfn
  let least = vecmin(h_$dev)
  if least < headroom
    let headroom = least
    let found = 1
    set worstname = $dev
  end
end
* A device that could not be read leaves no worst, and then no figure is printed
if found = 0
  echo "headroom: no device's headroom could be read, so no figure is printed"
else
  echo "headroom_mv = $&headroom"
  echo "headroom_device: $worstname"
end
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
