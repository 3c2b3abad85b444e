* meerkat-phase feedback mirrors
.subckt mkp_mirror VDD VSS SP SN XP XN PD

* feedback devices, copied 1:1 by the ring sources
* lvt at W/L 8 keeps X low enough for MP at ff, 105 C, and L=16 for flicker
XMFP SP XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XMFN SN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9

* power-down clamps on X
XMDP XP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN XN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
