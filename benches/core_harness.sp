* front end and rings with the sampler's inputs as load
.include spice/mkp_vco.sp

* supply and sense
vdd vdd 0 {vdd}
vsense_vdd vdd vdd_core 0

* reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 10 kOhm, the deck drives inp_source and inn_source
rinp inp_source inp 10k
rinn inn_source inn 10k

* power-down through its driver, the deck drives pd_source
rpd pd_source pd 1k

* front end, bias and rings, crossed as in mkp_adc
xbias vdd_core 0 ibias pd pbp pbn nbp nbn mkp_bias
xgm vdd_core 0 inp inn sp sn xp xn pbp pbn nbp nbn mkp_gm
xmirror vdd_core 0 sp sn xp xn pd mkp_mirror
xvco vdd_core 0 xn xp pd tp0 tp1 tp2 tp3 tp4 tp5 tp6 bp0 bp1 bp2 bp3 bp4 bp5 bp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 mkp_vco
cwire_xp xp 0 20f
cwire_xn xn 0 20f

* Each tap carries one latch's input device and the wire estimate of mkp_adc.
* The clocked sampler bank would double the devices of every run, and its
* kickback moved the ring frequency by 0.3% in the first cut.
xltp0 0 tp0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp0 tp0 0 2f
xltp1 0 tp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp1 tp1 0 2f
xltp2 0 tp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp2 tp2 0 2f
xltp3 0 tp3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp3 tp3 0 2f
xltp4 0 tp4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp4 tp4 0 2f
xltp5 0 tp5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp5 tp5 0 2f
xltp6 0 tp6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tp6 tp6 0 2f
xlbp0 0 bp0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp0 bp0 0 2f
xlbp1 0 bp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp1 bp1 0 2f
xlbp2 0 bp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp2 bp2 0 2f
xlbp3 0 bp3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp3 bp3 0 2f
xlbp4 0 bp4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp4 bp4 0 2f
xlbp5 0 bp5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp5 bp5 0 2f
xlbp6 0 bp6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bp6 bp6 0 2f
xltn0 0 tn0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn0 tn0 0 2f
xltn1 0 tn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn1 tn1 0 2f
xltn2 0 tn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn2 tn2 0 2f
xltn3 0 tn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn3 tn3 0 2f
xltn4 0 tn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn4 tn4 0 2f
xltn5 0 tn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn5 tn5 0 2f
xltn6 0 tn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tn6 tn6 0 2f
xlbn0 0 bn0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn0 bn0 0 2f
xlbn1 0 bn1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn1 bn1 0 2f
xlbn2 0 bn2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn2 bn2 0 2f
xlbn3 0 bn3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn3 bn3 0 2f
xlbn4 0 bn4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn4 bn4 0 2f
xlbn5 0 bn5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn5 bn5 0 2f
xlbn6 0 bn6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_bn6 bn6 0 2f

* tap edges as events, for the ring periods
.model tap_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atap [tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6] [dtp0 dtp1 dtp2 dtp3 dtp4 dtp5 dtp6 dtn0 dtn1 dtn2 dtn3 dtn4 dtn5 dtn6] tap_bridge

.options klu
