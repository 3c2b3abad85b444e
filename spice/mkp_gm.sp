* meerkat-phase transconductor
.subckt mkp_gm VDD VSS INP INN SP SN XP XN PBP PBN NBP NBN

* tails, 40 uA
* gm/ID 6.2 at L=4, pfet_01v8, tt; lower gm/ID leaves MT under 50 mV at +full scale
XMTP SP PBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.4 pd=49.16 ps=73.74
XMTN SN PBN VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.4 pd=49.16 ps=73.74

* input pair, 10 uA, each in its own well tied to its source
* long L keeps Vsg - Vdsat above X at -full scale (0.51 V at L=8, pfet_01v8_lvt, tt)
XMPP XP INP SP SP sky130_fd_pr__pfet_01v8_lvt w=44 l=8 nf=2 ad=6.38 as=12.8 pd=44.58 ps=89.16
XMPN XN INN SN SN sky130_fd_pr__pfet_01v8_lvt w=44 l=8 nf=2 ad=6.38 as=12.8 pd=44.58 ps=89.16

* sinks, 10 uA
* Degenerate the sinks because their noise reaches the rings about three times
* over (MP's gm times Rs is near 1). The 30 kOhm drop is 0.3 V.
* gm/ID 6 at L=20, nfet_01v8, tt; longest L of the models for flicker
XMBP XP NBP BP VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBN XN NBN BN VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRBP BP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=63.4
XRBN BN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=63.4

* degeneration, 15 kOhm in two matched halves
XRSP SP SM VSS sky130_fd_pr__res_high_po w=1.41 l=31.3
XRSN SN SM VSS sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends
