* meerkat-phase feedback mirrors
.subckt mkp_mirror VDD VSS SP SN XP XN PD

* feedback devices, copied 1:1 by the ring starving devices
XMFP SP XP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN SN XN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps on X
XMDP XP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN XN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* loop compensation, MOS gate capacitance at X
* sized for 60 degrees at ss, where MT's full gain now reaches the loop; w=56 gives
* 64.8 degrees there after the 13 uA tail leg took 5 degrees (loop bench)
XMCP VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=15 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMCN VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=15 ad=16.24 as=16.24 pd=112.58 ps=112.58
.ends
