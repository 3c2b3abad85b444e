* meerkat-phase transconductor
.subckt mkp_gm VDD VSS INP INN SP SN XP XN PBP PBN NBP NBN

* tails, 40 uA
* Weak inversion keeps Vdsat near 0.1 V, which the tail needs at ss, -40 C, 1.62 V
* with the input at 0.7 V. L=4 because the tail line is recharged from VDD after
* power-down, and L=8 delayed the wake-up by 1.4 us for 0.8 uV less noise.
XMTP SP PBP TP VDD sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMTN SN PBN TN VDD sky130_fd_pr__pfet_01v8 w=320 l=4 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
* tail degeneration, about 0.8 kOhm
* In weak inversion MT's channel noise was the largest single term. A drop of about
* 32 mV, which the tail's headroom at ss can spare, halves it.
XRTP VDD TP VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRTN VDD TN VSS sky130_fd_pr__res_high_po w=1.41 l=2

* input pair, 10 uA, each in its own well tied to its source
* Wide and in weak inversion so that its source-gate voltage suits both ends of the
* window: the tail at ss, -40 C and MP itself at ff, 105 C with the input at 0.5 V.
* L=4 keeps its gate and well capacitance on S low, which sets the loops' second pole.
XMPP XP INP SP SP sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
XMPN XN INN SN SN sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* sinks, 10 uA, copies of the reference diode with the same degeneration
* Their noise reaches the rings about 1.5 times over, so 20 kOhm in the source carries
* most of it. Weak inversion leaves room under X at ff, 105 C.
XMBP XP NBP BP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMBN XN NBN BN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XRBP BP FP VSS sky130_fd_pr__res_high_po w=0.69 l=42
XRBN BN FN VSS sky130_fd_pr__res_high_po w=0.69 l=42
* stand-ins for the reference diode's foot switch, always on
XMKP FP VDD KP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKQ KP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKN FN VDD KN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKM KN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, 13.5 kOhm in two matched halves for 14.5 uA a ring at full scale
XRSP SP SM VSS sky130_fd_pr__res_high_po w=1.41 l=28
XRSN SN SM VSS sky130_fd_pr__res_high_po w=1.41 l=28
.ends
