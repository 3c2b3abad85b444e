* meerkat-phase analog macro
.subckt mkp_adc VDD VSS INP INN CLK IBIAS PD QP0 QP1 QP2 QP3 QP4 QP5 QP6 QN0 QN1 QN2 QN3 QN4 QN5 QN6

* Bias and front end
xbias VDD VSS IBIAS PD PBP PBN NBP NBN mkp_bias
xgm VDD VSS INP INN SP SN XP XN PBP PBN NBP NBN mkp_gm
xmirror VDD VSS SP SN XP XN PD mkp_mirror

* Rings, crossed once
* MF on the INP side carries less current as INP rises, so ring P takes the INN side's gate
* to give code_p - code_n a positive slope.
xvco VDD VSS XN XP PD TP0 TP1 TP2 TP3 TP4 TP5 TP6 BP0 BP1 BP2 BP3 BP4 BP5 BP6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 mkp_vco

* Sampler and clock
xclock VDD VSS CLK PD CK mkp_clkdrv
xsampler VDD VSS CK TP0 TP1 TP2 TP3 TP4 TP5 TP6 BP0 BP1 BP2 BP3 BP4 BP5 BP6 TN0 TN1 TN2 TN3 TN4 TN5 TN6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 QP0 QP1 QP2 QP3 QP4 QP5 QP6 QN0 QN1 QN2 QN3 QN4 QN5 QN6 mkp_sampler

* Wire loads between the blocks, estimates until the macro is assembled
cwire_xp XP VSS 20f
cwire_xn XN VSS 20f
cwire_tp0 TP0 VSS 2f
cwire_tp1 TP1 VSS 2f
cwire_tp2 TP2 VSS 2f
cwire_tp3 TP3 VSS 2f
cwire_tp4 TP4 VSS 2f
cwire_tp5 TP5 VSS 2f
cwire_tp6 TP6 VSS 2f
cwire_bp0 BP0 VSS 2f
cwire_bp1 BP1 VSS 2f
cwire_bp2 BP2 VSS 2f
cwire_bp3 BP3 VSS 2f
cwire_bp4 BP4 VSS 2f
cwire_bp5 BP5 VSS 2f
cwire_bp6 BP6 VSS 2f
cwire_tn0 TN0 VSS 2f
cwire_tn1 TN1 VSS 2f
cwire_tn2 TN2 VSS 2f
cwire_tn3 TN3 VSS 2f
cwire_tn4 TN4 VSS 2f
cwire_tn5 TN5 VSS 2f
cwire_tn6 TN6 VSS 2f
cwire_bn0 BN0 VSS 2f
cwire_bn1 BN1 VSS 2f
cwire_bn2 BN2 VSS 2f
cwire_bn3 BN3 VSS 2f
cwire_bn4 BN4 VSS 2f
cwire_bn5 BN5 VSS 2f
cwire_bn6 BN6 VSS 2f
.ends mkp_adc
