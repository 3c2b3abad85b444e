* meerkat-phase transconductor
.subckt mkp_gm VDD VSS INP INN SP SN XP XN PBP PBN NBP NBN

* tails, 40 uA
* gm/ID 13 at L=4, pfet_01v8, tt (0.125 uA/um, Vdsat 0.12 V)
* A lower gm/ID puts MT in triode at +full scale on a 1.62 V supply.
XMTP SP PBP VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMTN SN PBN VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* input pair, 10 uA, each in its own well tied to its source
* gm/ID 7.3 at L=8, pfet_01v8_lvt, tt (Vsg 0.74 V, Vsg - Vdsat 0.51 V)
* Keep L=8 and this density because shorter or wider devices lower Vsg - Vdsat
* at about a third of the Vsg they save, and MP then leaves saturation at
* -full scale.
XMPP XP INP SP SP sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
XMPN XN INN SN SN sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16

* sinks, 10 uA
* Degenerate the sinks because their noise reaches the rings about three times
* over (MP's gm times Rs is near 1). The drop is held to 0.2 V (20 kOhm) so that
* NREF, and with it IBIAS, stays near 1 V.
* 0.25 uA/um at L=20, nfet_01v8; longest L of the models for flicker
XMBP XP NBP BP VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMBN XN NBN BN VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XRBP BP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=42.3
XRBN BN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=42.3

* degeneration, 15 kOhm in two matched halves
XRSP SP SM VSS sky130_fd_pr__res_high_po w=1.41 l=31.3
XRSN SN SM VSS sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends
