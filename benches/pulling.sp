* ring pulling near zero input
.include spice/mkp_vco.sp

* The rings run from the real front end and bias, without the sampler, from the
* active operating point with the taps held in alternate states so that each
* ring starts at once. -10% and +10% of full scale give the expected slope of
* the P-N frequency difference, then +0.5% is held for 10 us to show any lock.
* The +10% window opens 0.4 us after its step, because a settling error of
* 0.05% there moves the expected difference at +0.5% by a tenth.
.param vcm=0.6 full=0.2 first=0.7u second=1.5u
.ic v(tp0)=0 v(tp1)={vdd} v(tp2)=0 v(tp3)={vdd} v(tp4)=0 v(tp5)={vdd} v(tp6)={vdd}
.ic v(tn0)=0 v(tn1)={vdd} v(tn2)=0 v(tn3)={vdd} v(tn4)=0 v(tn5)={vdd} v(tn6)={vdd}

* supply
vdd vdd 0 {vdd}

* reference current from a PMOS source on VDD
iref ref 0 10u
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 10 kOhm: -10%, +10%, then +0.5% of full scale
vinp inp_source 0 pwl(0 {vcm-0.05*full} {first} {vcm-0.05*full} {first+2n} {vcm+0.05*full} {second} {vcm+0.05*full} {second+2n} {vcm+0.0025*full})
vinn inn_source 0 pwl(0 {vcm+0.05*full} {first} {vcm+0.05*full} {first+2n} {vcm-0.05*full} {second} {vcm-0.05*full} {second+2n} {vcm-0.0025*full})
rinp inp_source inp 10k
rinn inn_source inn 10k

* power-down low throughout
vpd pd_source 0 0
rpd pd_source pd 1k

* front end and rings, crossed as in mkp_adc
xbias vdd 0 ibias pd pbp pbn nbp nbn mkp_bias
xgm vdd 0 inp inn sp sn xp xn pbp pbn nbp nbn mkp_gm
xmirror vdd 0 sp sn xp xn pd mkp_mirror
xvco vdd 0 xn xp pd tp0 tp1 tp2 tp3 tp4 tp5 tp6 bp0 bp1 bp2 bp3 bp4 bp5 bp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 mkp_vco

* tap loads, one SAFF input and its wire estimate
ctp0 tp0 0 5f
ctp1 tp1 0 5f
ctp2 tp2 0 5f
ctp3 tp3 0 5f
ctp4 tp4 0 5f
ctp5 tp5 0 5f
ctp6 tp6 0 5f
cbp0 bp0 0 5f
cbp1 bp1 0 5f
cbp2 bp2 0 5f
cbp3 bp3 0 5f
cbp4 bp4 0 5f
cbp5 bp5 0 5f
cbp6 bp6 0 5f
ctn0 tn0 0 5f
ctn1 tn1 0 5f
ctn2 tn2 0 5f
ctn3 tn3 0 5f
ctn4 tn4 0 5f
ctn5 tn5 0 5f
ctn6 tn6 0 5f
cbn0 bn0 0 5f
cbn1 bn1 0 5f
cbn2 bn2 0 5f
cbn3 bn3 0 5f
cbn4 bn4 0 5f
cbn5 bn5 0 5f
cbn6 bn6 0 5f

* first taps as events
.model tap_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
atap [tp0 tn0] [dtp0 dtn0] tap_bridge

.options klu

.control
save v(xp) v(xn)
tran 100p 11.8u
eprvcd dtp0 dtn0 > pulling.vcd
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
