* seven-stage starved ring
.subckt mkp_ring VDD VSS X PD T0 T1 T2 T3 T4 T5 T6 B0 B1 B2 B3 B4 B5 B6

* starving sources
* copies of MF, same geometry for a 1:1 copy
* gm/ID 5 at L=4, nfet_01v8 table, tt (3.75 uA/um)
XMSN VL X VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML PG X VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt and L=2 keep Vsg near 0.85 V at 30 uA, so ML and MSP stay saturated at 1.62 V
* gm/ID 5.5 at L=2, pfet_01v8_lvt table, tt (1.9 uA/um)
XMLP PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSP VH PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down complement
XMPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold PG at VDD in power-down
XMPGU PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 0
* Each node ramps from its virtual rail only until it crosses the first inverter, then
* MPK or MNK snaps it to the real rail. A node held at a rail is cut off from VH and VL,
* so the nodes never share charge through a virtual rail.
* lvt ramp switches, wide enough that VH stays 0.3 V above the ramp at 45 uA
XMPA0 S0 T6 U0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR0 U0 T0 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* keepers, only need to finish the swing within half a period
XMPK0 U0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp switches
XMNA0 S0 T6 D0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR0 D0 T0 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper
XMNK0 D0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ramp capacitance, an nfet and a pfet gate so that one is inverted over each half of the swing
* w=5.4 sets 19.6 MHz at 30 uA, tt, with the first inverter's gate
XMCN0 VSS S0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP0 VDD S0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
* first inverter, l=0.3 to halve its crowbar current on the slow ramp (15 uA a ring)
XMBN0 B0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP0 B0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second inverter drives the next stage, its own switches and one SAFF input
XMTN0 T0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP0 T0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down hold, even nodes high, stronger than the two-device keeper it may fight
XMH0 S0 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1, sized as stage 0
XMPA1 S1 T0 U1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR1 U1 T1 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK1 U1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA1 S1 T0 D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1 D1 T1 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK1 D1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN1 VSS S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP1 VDD S1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN1 B1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 B1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN1 T1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP1 T1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down hold, odd nodes low
XMH1 S1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, sized as stage 0
XMPA2 S2 T1 U2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR2 U2 T2 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK2 U2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 S2 T1 D2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR2 D2 T2 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK2 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN2 VSS S2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP2 VDD S2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN2 B2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 B2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN2 T2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 T2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 S2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 3, sized as stage 0
XMPA3 S3 T2 U3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR3 U3 T3 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK3 U3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 S3 T2 D3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3 D3 T3 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK3 D3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN3 VSS S3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP3 VDD S3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN3 B3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP3 B3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN3 T3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP3 T3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 S3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 4, sized as stage 0
XMPA4 S4 T3 U4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR4 U4 T4 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK4 U4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA4 S4 T3 D4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR4 D4 T4 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK4 D4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN4 VSS S4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP4 VDD S4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN4 B4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP4 B4 S4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN4 T4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP4 T4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4 S4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 5, sized as stage 0
XMPA5 S5 T4 U5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR5 U5 T5 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK5 U5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA5 S5 T4 D5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR5 D5 T5 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK5 D5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN5 VSS S5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP5 VDD S5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN5 B5 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP5 B5 S5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN5 T5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP5 T5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH5 S5 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 6, sized as stage 0
XMPA6 S6 T5 U6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR6 U6 T6 VH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK6 U6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA6 S6 T5 D6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR6 D6 T6 VL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK6 D6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN6 VSS S6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMCP6 VDD S6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMBN6 B6 S6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP6 B6 S6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN6 T6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP6 T6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6 S6 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mkp_ring
