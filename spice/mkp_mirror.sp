* meerkat-phase feedback mirrors
.subckt mkp_mirror VDD VSS SP SN XP XN PD

* feedback devices, copied 1:1 by the ring starving devices
XMFP SP XP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN SN XN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps on X
XMDP XP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN XN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* loop compensation, MOS gate capacitance at X
XMCP VSS XP VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMCN VSS XN VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=15 ad=7.54 as=7.54 pd=52.58 ps=52.58
.ends
