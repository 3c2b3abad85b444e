* meerkat-phase bias generator
.subckt mkp_bias VDD VSS IBIAS PD PBP PBN NBP NBN

* power-down complement
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference diode, 10 uA from IBIAS
* The input switch and the gate switch both open in power-down, so no current
* flows into IBIAS and NREF keeps its charge for the next wake-up. They are lvt
* devices to keep IBIAS within 60 mV of NREF at ss.
XMSI IBIAS PD NDRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSG NDRAIN PD NREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same geometry and degeneration as MB, 1:1
XMN0 NDRAIN NREF NSOURCE VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XR0 NSOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=42.3

* tail reference leg, 5 uA
XMN1 NLEG NREF LSOURCE VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1A LSOURCE LMID VSS sky130_fd_pr__res_high_po w=0.69 l=42.3
XR1B LMID VSS VSS sky130_fd_pr__res_high_po w=0.69 l=42.3
XMSL NLEG PDB PREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* MT scaled 1:8, less 2% because MT sees about 0.45 V of Vsd and the diode 1.1 V
XMPD PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=39.2 l=4 nf=2 ad=5.684 as=11.368 pd=39.78 ps=79.56

* per-side tail lines
* Both sides share the reference diodes because their noise is common-mode and
* cancels in the ring difference. The switches stay wide, so their own noise is small.
XMSPP PREF PDB PBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN PREF PDB PBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPP PBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUPN PBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* per-side sink lines
* lvt pfet switches, because NREF sits near 0.97 V and a pfet_01v8 is barely on
* there at -40 C (its channel noise then reaches MB, 10 uV input-referred)
XMSNP NREF PD NBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNN NREF PD NBN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNP NBP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDNN NBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
