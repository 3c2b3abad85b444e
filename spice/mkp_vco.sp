* two-ring VCO
.subckt mkp_vco VDD VSS XP XN PD TP0 TP1 TP2 TP3 TP4 TP5 TP6 BP0 BP1 BP2 BP3 BP4 BP5 BP6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 BN0 BN1 BN2 BN3 BN4 BN5 BN6

* ring P, fed from XP alone
XringP VDD VSS XP PD TP0 TP1 TP2 TP3 TP4 TP5 TP6 BP0 BP1 BP2 BP3 BP4 BP5 BP6 mkp_ring

* ring N, fed from XN alone
XringN VDD VSS XN PD TN0 TN1 TN2 TN3 TN4 TN5 TN6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 mkp_ring

.ends mkp_vco
