* Sampler bank, both rings

.subckt mkp_sampler VDD VSS CK TP0 TP1 TP2 TP3 TP4 TP5 TP6 BP0 BP1 BP2 BP3 BP4 BP5 BP6
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 QP0 QP1 QP2 QP3 QP4 QP5 QP6 QN0 QN1 QN2 QN3 QN4 QN5 QN6

* ring P taps
XSP0 VDD VSS CK TP0 BP0 QP0 qbp0 mkp_saff
XSP1 VDD VSS CK TP1 BP1 QP1 qbp1 mkp_saff
XSP2 VDD VSS CK TP2 BP2 QP2 qbp2 mkp_saff
XSP3 VDD VSS CK TP3 BP3 QP3 qbp3 mkp_saff
XSP4 VDD VSS CK TP4 BP4 QP4 qbp4 mkp_saff
XSP5 VDD VSS CK TP5 BP5 QP5 qbp5 mkp_saff
XSP6 VDD VSS CK TP6 BP6 QP6 qbp6 mkp_saff

* ring N taps
XSN0 VDD VSS CK TN0 BN0 QN0 qbn0 mkp_saff
XSN1 VDD VSS CK TN1 BN1 QN1 qbn1 mkp_saff
XSN2 VDD VSS CK TN2 BN2 QN2 qbn2 mkp_saff
XSN3 VDD VSS CK TN3 BN3 QN3 qbn3 mkp_saff
XSN4 VDD VSS CK TN4 BN4 QN4 qbn4 mkp_saff
XSN5 VDD VSS CK TN5 BN5 QN5 qbn5 mkp_saff
XSN6 VDD VSS CK TN6 BN6 QN6 qbn6 mkp_saff

* clock spine, wire-load estimate to be removed when drawn
CWIRE CK VSS 40f

.ends mkp_sampler
