* meerkat-phase bias generator
.subckt mkp_bias VDD VSS IBIAS PD PBP PBN NBP NBN

* power-down complement
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference diode, 10 uA from IBIAS
* In power-down the foot opens and IBIAS rises to VDD, so no current flows into the
* pin. Every gate on IBIAS then sits at VDD, which turns MB on with X clamped and
* pulls the tail lines down hard at release.
XMN0 IBIAS IBIAS NS0 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XR0 NS0 NF0 VSS sky130_fd_pr__res_high_po w=0.69 l=42
* foot switch, stacked because it holds off most of the supply
XMF0 NF0 PDB NK0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK0 NK0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink lines, a resistor each so that the two sides keep their own nets
XRNP IBIAS NBP VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRNN IBIAS NBN VSS sky130_fd_pr__res_high_po w=0.69 l=4

* tail reference leg, 20 uA, two copies of the reference diode
* The leg's drain sits at PREF, 0.37 V at ss, -40 C, 1.62 V, which bounds the
* degeneration of the leg and so of MN0 and MB to 0.2 V.
XMN1 PREF IBIAS NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XR1 NS1 NF1 VSS sky130_fd_pr__res_high_po w=1.38 l=42
XMF1 NF1 PDB NK1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK1 NK1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MT scaled 1:2, 1% narrower for its lower source-drain voltage
XMPD PREF PREF DP VDD sky130_fd_pr__pfet_01v8 w=158 l=4 nf=8 ad=22.91 as=28.6375 pd=160.32 ps=200.4
* degenerated as MT, half the width for twice the resistance
XRD VDD DP VSS sky130_fd_pr__res_high_po w=0.69 l=2

* tail lines
* Wide switches, because their channel noise reaches MT's gate unfiltered. The pfet
* halves pass the lines while they fall from VDD after power-down, when PREF is
* too high for the nfets at ss, -40 C.
XMSPP PREF PDB PBP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMSPN PREF PDB PBN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMTPP PREF PD PBP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTPN PREF PD PBN VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMUPP PBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUPN PBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
