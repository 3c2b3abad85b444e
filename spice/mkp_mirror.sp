* meerkat-phase feedback mirrors
.subckt mkp_mirror VDD VSS SP SN XP XN PD

* feedback devices, copied 1:1 by the ring starving devices
XMFP SP XP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN SN XN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps on X
XMDP XP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN XN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* loop compensation, MOS gate capacitance at X
* sized for 60 degrees at ss, where MT's full gain now reaches the loop
XMCP VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCN VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
