* seven-stage starved ring
.subckt mkp_ring VDD VSS X PD T0 T1 T2 T3 T4 T5 T6 B0 B1 B2 B3 B4 B5 B6

* nfet source, an exact copy of MF, held in saturation by the cascode
XMSN VM X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
* cascode, standard flavour so that its gate also sets the keep-alive's level
XMCS VL VC VM VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* keep-alive on VL, lvt on the same gate: it holds VL above the cascode's edge when no
* falling ramp runs and is cut off once a ramp lifts VL. Short, because its channel
* charge comes and goes at every ramp and lands on VC. Its Vgs in weak inversion falls
* with temperature while VC does not, so VL idles about 0.1 V higher at 105 C than at
* -40 C, which leaves the falling ramp less room under the detector at 1.62 V.
XMKA VL VC VDD VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS leg, a 1:4 copy of MF into the ramp source
XML PG X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* l=3 keeps the 1:4 ratio within 1% over the current window
XMLP PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP VH PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* cascode gate, I/32 into a narrow diode whose overdrive tracks MSN's Vdsat over
* current and temperature; l=6 leaves VL low enough for the falling ramp at ff, 1.62 V
XMPB VC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VC decoupling, returned to PDB rather than VDD: at power-down release PDB lifts VC
* near its operating point in one step
XMCC PDB VC PDB PDB sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down complement, sized to lift the VC decoupling within a few ns
XMPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down: bias lines and virtual rails to their off rails
XMPGU PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVCD VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVHD VH PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VL goes up rather than down: stage 0 sits between two high nodes in power-down,
* so its falling path is on and joins S0 to VL
XMVLU VL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 0
* falling ramp from the switch node S through VL while T6 is high and T0 still high,
* l=0.25 because one of the two has the supply across it in power-down
XMNA0 S0 T6 D0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR0 D0 T0 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rising ramp into the ramp capacitor C from VH, lvt next to C for headroom at 1.62 V;
* the standard pfet on the VH side has the supply across it in power-down
XMPA0 C0 T6 U0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR0 U0 T0 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The falling ramp current crosses R, so S trips I*R early and the period loses a
* constant C*R. This cancels most of the stage's fixed delay (l=22, about 10.5 kOhm).
XR0 S0 C0 VSS sky130_fd_pr__res_high_po w=0.69 l=22
* ramp capacitance, an nfet and a pfet gate so that one is inverted over each half of the swing
XMCN0 VSS C0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP0 VDD C0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
* keepers on S, gated by the previous tap so that they never fight a ramp
XMPK0 S0 N0 KP0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG0 KP0 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK0 S0 N0 KN0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG0 KN0 T6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector, lvt and long to keep its crowbar current low on the slow ramp
XMIN0 N0 S0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0 N0 S0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffers to the taps, light load on N so that the keepers snap S early
XMJN0 M0 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP0 M0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN0 B0 M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP0 B0 M0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* T drives the switches of this stage and the next, one latch input and about 18 fF of drawn wire;
* the pfet stays within the height of the hold pfet, which sets the logic strip
XMTN0 T0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP0 T0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* power-down hold, even nodes high, three times the keeper that may hold S0 low
* when power-down comes in the middle of a cycle
XMH0 S0 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 1, sized as stage 0
XMNA1 S1 T0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1 D1 T1 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA1 C1 T0 U1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR1 U1 T1 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 S1 C1 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN1 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP1 VDD C1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK1 S1 N1 KP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG1 KP1 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK1 S1 N1 KN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG1 KN1 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 N1 S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 N1 S1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN1 M1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP1 M1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1 B1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 B1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN1 T1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP1 T1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* power-down hold, odd nodes low
XMH1 S1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, sized as stage 0
XMNA2 S2 T1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR2 D2 T2 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA2 C2 T1 U2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR2 U2 T2 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 S2 C2 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN2 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP2 VDD C2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK2 S2 N2 KP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG2 KP2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK2 S2 N2 KN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG2 KN2 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 N2 S2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 N2 S2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN2 M2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP2 M2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN2 B2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 B2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN2 T2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP2 T2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH2 S2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 3, sized as stage 0
XMNA3 S3 T2 D3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3 D3 T3 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA3 C3 T2 U3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR3 U3 T3 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 S3 C3 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN3 VSS C3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP3 VDD C3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK3 S3 N3 KP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG3 KP3 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK3 S3 N3 KN3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG3 KN3 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 N3 S3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 N3 S3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN3 M3 N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP3 M3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN3 B3 M3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3 B3 M3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN3 T3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP3 T3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH3 S3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 4, sized as stage 0
XMNA4 S4 T3 D4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR4 D4 T4 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA4 C4 T3 U4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR4 U4 T4 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR4 S4 C4 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN4 VSS C4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP4 VDD C4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK4 S4 N4 KP4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG4 KP4 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK4 S4 N4 KN4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG4 KN4 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4 N4 S4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 N4 S4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN4 M4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP4 M4 N4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN4 B4 M4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP4 B4 M4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN4 T4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP4 T4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH4 S4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 5, sized as stage 0
XMNA5 S5 T4 D5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR5 D5 T5 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA5 C5 T4 U5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR5 U5 T5 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR5 S5 C5 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN5 VSS C5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP5 VDD C5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK5 S5 N5 KP5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG5 KP5 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK5 S5 N5 KN5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG5 KN5 T4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5 N5 S5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5 N5 S5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN5 M5 N5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP5 M5 N5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN5 B5 M5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP5 B5 M5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN5 T5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP5 T5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH5 S5 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 6, sized as stage 0
XMNA6 S6 T5 D6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR6 D6 T6 VL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA6 C6 T5 U6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR6 U6 T6 VH VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR6 S6 C6 VSS sky130_fd_pr__res_high_po w=0.69 l=22
XMCN6 VSS C6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMCP6 VDD C6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPK6 S6 N6 KP6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG6 KP6 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK6 S6 N6 KN6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG6 KN6 T5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN6 N6 S6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP6 N6 S6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJN6 M6 N6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP6 M6 N6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN6 B6 M6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP6 B6 M6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN6 T6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP6 T6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH6 S6 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends mkp_ring
