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

* tail reference leg, 13 uA
* 1.3 copies of MN0 and its degeneration (w=60 over 13 kOhm against w=40 over 20 kOhm).
* Three times the old 4.4 uA pulls the tail lines down after power-down three times
* faster, and settles them with three times the diode's gm (wakeup bench, tt 1.7 us).
XMN1 NLEG NREF LSOURCE VSS sky130_fd_pr__nfet_01v8 w=60 l=20 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
XR1 LSOURCE VSS VSS sky130_fd_pr__res_high_po w=0.69 l=28.2
XMSL NLEG PDB PREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* MT scaled 3:8, less 2% because MT sees about 0.45 V of Vsd and the diode 1.1 V,
* so 13 uA here gives 40 uA in MT; same L and gm/ID 13 as MT
XMPD PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=117.6 l=4 nf=6 ad=17.05 as=22.74 pd=119.34 ps=159.12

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
