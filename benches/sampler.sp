Sampler aperture sweep

.include spice/mkp_sampler.sp

* starved-node ramp, 1.8 V over 120 fF at 30 uA
.param tramp=7.2n
.param tedge=12n
.param tother=12n
.param twidth=17.8n
.param vother=1.8

* tap pair as in the ring, the starved node replaced by a ramp
.subckt tapdriver VDD VSS S T B
XI1P B S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N B S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P T B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N T B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNXP next T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNXN next T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CS S VSS 120f
.ends tapdriver

* supplies, the tap drivers on their own
VSUP vdd 0 {vdd}
VRING vring 0 {vdd}

* clock through a buffer-like source impedance
VCLK clksrc 0 pulse(0 {vdd} 4.9n 150p 150p 12.35n 25n)
RCLK clksrc clk 500
VPD pdsrc 0 0
RPD pdsrc pd 1k
XDRV vdd 0 clk pd ck mkp_clkdrv

* swept tap edge on P0, ramps of the starved node
VEDGE edgesrc 0 pulse(0 {vdd} {tedge} {tramp} {tramp} {twidth} 50n)
REDGE edgesrc s0 1k
XTAP0 vring 0 s0 tp0 bp0 tapdriver

* other taps toggle once a sample
VOTHER othersrc 0 pulse(0 {vother} {tother} {tramp} {tramp} {25n-tramp} 50n)
XTAP1 vring 0 s1 tp1 bp1 tapdriver
XTAP2 vring 0 s2 tp2 bp2 tapdriver
XTAP3 vring 0 s3 tp3 bp3 tapdriver
XTAP4 vring 0 s4 tp4 bp4 tapdriver
XTAP5 vring 0 s5 tp5 bp5 tapdriver
XTAP6 vring 0 s6 tp6 bp6 tapdriver
XTAN0 vring 0 s7 tn0 bn0 tapdriver
XTAN1 vring 0 s8 tn1 bn1 tapdriver
XTAN2 vring 0 s9 tn2 bn2 tapdriver
XTAN3 vring 0 s10 tn3 bn3 tapdriver
XTAN4 vring 0 s11 tn4 bn4 tapdriver
XTAN5 vring 0 s12 tn5 bn5 tapdriver
XTAN6 vring 0 s13 tn6 bn6 tapdriver
R1 othersrc s1 1k
R2 othersrc s2 1k
R3 othersrc s3 1k
R4 othersrc s4 1k
R5 othersrc s5 1k
R6 othersrc s6 1k
R7 othersrc s7 1k
R8 othersrc s8 1k
R9 othersrc s9 1k
R10 othersrc s10 1k
R11 othersrc s11 1k
R12 othersrc s12 1k
R13 othersrc s13 1k

* sampler bank, outputs loaded as the logic inputs
XBANK vdd 0 ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 bp0 bp1 bp2 bp3 bp4 bp5 bp6
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 bn0 bn1 bn2 bn3 bn4 bn5 bn6
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qn0 qn1 qn2 qn3 qn4 qn5 qn6 mkp_sampler
CQP0 qp0 0 10f
CQP1 qp1 0 10f
CQP2 qp2 0 10f
CQP3 qp3 0 10f
CQP4 qp4 0 10f
CQP5 qp5 0 10f
CQP6 qp6 0 10f
CQN0 qn0 0 10f
CQN1 qn1 0 10f
CQN2 qn2 0 10f
CQN3 qn3 0 10f
CQN4 qn4 0 10f
CQN5 qn5 0 10f
CQN6 qn6 0 10f

.control
save v(ck) v(tp0) v(bp0) v(qp0) v(xtap0.next) i(VSUP) v(vdd)

* calibrate with every tap edge midway between clock edges
echo "sampler: calibration run"
tran 10p 68n 0 10p
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = supply/10
let high = supply - low
set half = $&half
meas tran tck1 when v(ck)=$half rise=1
meas tran tck2 when v(ck)=$half rise=2
meas tran tck3 when v(ck)=$half rise=3
meas tran tckrise trig v(ck) val=$&low rise=2 targ v(ck) val=$&high rise=2
meas tran tckfall trig v(ck) val=$&high fall=2 targ v(ck) val=$&low fall=2
meas tran trise when v(tp0)=v(bp0) cross=1
meas tran tfall when v(tp0)=v(bp0) cross=2
meas tran tnextrise when v(xtap0.next)=$half cross=1
meas tran tnextfall when v(xtap0.next)=$half cross=2
meas tran ibank avg i(VSUP) from=$&tck1 to=$&tck3
let i_sampler = -ibank*1e6
let ck_rise = tckrise*1e12
let ck_fall = tckfall*1e12
echo "i_sampler_ua = $&i_sampler"
echo "ck_rise_ps = $&ck_rise"
echo "ck_fall_ps = $&ck_fall"
let base = 12n + tck2 - trise
let skew = (tfall - trise) - (tck3 - tck2)
set base = $&base
set skew = $&skew

* move the falling edge so that both edges sweep the same offsets
let width = 25n - 7.2n - skew
alterparam twidth = $&width
set tck2 = $&tck2
set tck3 = $&tck3
let nextrise = tnextrise
let nextfall = tnextfall
set nextrise = $&nextrise
set nextfall = $&nextfall

* sweep the tap edge across the second clock edge (tap rising) and the third (tap falling)
* The sweep runs late to +500 ps because the latch decides well after the clock crossing at ss.
* Offsets come from the calibrated crossings, so that the sampler's own kickback does not move them.
alterparam vother = 0
set prise = -1
set found = 0
set foundfall = 0
set flips = 0
set tcqmax = 0
set tcqfast = -1
set kick = 0
foreach target -150 -140 -130 -120 -110 -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 325 350 375 400 425 450 475 500
  let td = $base + $target*1e-12
  alterparam tedge = $&td
  reset
  tran 10p 68n 0 50p
  let sample1 = $tck2 - 12.5n
  let sample2 = $tck2 + 12.5n
  let sample3 = $tck3 + 12.5n
  meas tran q1 find v(qp0) at=$&sample1
  meas tran q2 find v(qp0) at=$&sample2
  meas tran q3 find v(qp0) at=$&sample3
  let offset = $target

* measure how far the kickback moves the next stage
  let from2 = $tck2 - 1n
  let from3 = $tck3 - 1n
  meas tran tn2 when v(xtap0.next)=$half cross=1 from=$&from2
  meas tran tn3 when v(xtap0.next)=$half cross=1 from=$&from3
  let shift2 = abs(tn2 - ($base + $target*1e-12 - 12n + $nextrise))*1e12
  let shift3 = abs(tn3 - ($base + $target*1e-12 - 12n - $skew + $nextfall))*1e12
  let worse = shift2 gt $kick
  if worse
    set kick = $&shift2
  end
  let worse = shift3 gt $kick
  if worse
    set kick = $&shift3
  end
  let d1 = q1 gt $half
  let d2 = q2 gt $half
  let d3 = q3 gt $half
  let tcq2 = 0
  let tcq3 = 0
  if d2 ne d1
    meas tran tq2 when v(qp0)=$half cross=1 from=$tck2
    let tcq2 = (tq2 - $tck2)*1e12
  end
  if d3 ne d2
    meas tran tq3 when v(qp0)=$half cross=1 from=$tck3
    let tcq3 = (tq3 - $tck3)*1e12
  end
  echo "sampler: offset $&offset ps, decisions $&d2 (tap rising) $&d3 (tap falling), clock to Q $&tcq2 $&tcq3 ps"

* track the decision changes and the slowest clock to Q
  if $tcqfast lt 0
    set tcqfast = $&tcq2
  end
  let worse = tcq2 gt $tcqmax
  if worse
    set tcqmax = $&tcq2
  end
  let worse = tcq3 gt $tcqmax
  if worse
    set tcqmax = $&tcq3
  end
  if $prise ge 0
    let changed = d2 ne $prise
    if changed
      let flip = ($poffset + offset)/2
      set flip = $&flip
      set found = 1
      let flips = $flips + 1
      set flips = $&flips
    end
    let changed = d3 ne $pfall
    if changed
      let flipfall = ($poffset + offset)/2
      set flipfall = $&flipfall
      set foundfall = 1
    end
  end
  set prise = $&d2
  set pfall = $&d3
  set poffset = $&offset
end

* report
let tcq_worst = $tcqmax*1e-3
if $found
  echo "flip_ps = $flip"
end
if $foundfall
  echo "flip_fall_ps = $flipfall"
end
echo "rising_flips = $flips"
echo "tcq_ps = $tcqfast"
echo "tcq_worst_ns = $&tcq_worst"
echo "kick_ps = $kick"
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc

.end
