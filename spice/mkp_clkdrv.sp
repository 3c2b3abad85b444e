* Sampler clock driver

.subckt mkp_clkdrv VDD VSS CLK PD CK

* invert power-down
XPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate the clock
* The enable nfet sits next to the output, so that a running CLK only moves the bottom node in power-down.
XGPC gated CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGPE gated pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGNE gated pdb stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGNC stack CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* taper up to the bank
* Fanout of about three a stage sets the 125 ps CK rise into 14 latches and 40 fF of wire at tt.
* Every pfet is hvt because CK is held low in power-down, and a 12 um pfet_01v8 leaks about 1.4 uA at ff, 105 C.
XB1P buf1 gated VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XB1N buf1 gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XB2P buf2 buf1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2N buf2 buf1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=4.18 ps=4.18
XB3P CK buf2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XB3N CK buf2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends mkp_clkdrv
