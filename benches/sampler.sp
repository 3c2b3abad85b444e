* sampler dead band by bisection
.include spice/mkp_sampler.sp

* The starved node ramps over the supply in tramp, as in the ring at 30 uA. The tap
* wiring loads are those of the drawn ring (about 20 fF on T and 14 fF on B).
* The clock driver gives CK a first decision at 1 ns and the judged one at 5 ns,
* and the capture edge comes 12.5 ns after the judged one.
.param tramp=7.2n tedge=5n rising=1

* tap pair as in the ring: detector, buffer and the two tap inverters, the
* starved node replaced by a ramp and the switch gates of this stage and the next by a load
.subckt tapdriver VDD VSS S T B
XIN N S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP N S VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN M N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJP M N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN B M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP B M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN T B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP T B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNXN VSS T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNXP VDD T VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOWP VDD T VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
CS S VSS 20f
CW T VSS 20f
CWB B VSS 5f
.ends tapdriver

* supplies
vsup vdd 0 {vdd}

* clock through a buffer-like source impedance: decisions at 1 ns and 5 ns, capture at 17.5 ns
vclk clksrc 0 pwl(0 0 1n 0 1.15n {vdd} 3n {vdd} 3.15n 0 5n 0 5.15n {vdd} 17.5n {vdd} 17.65n 0)
rclk clksrc clk 500
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdrv vdd 0 clk pd ck mkp_clkdrv

* swept tap on P0: a ramp through mid-supply at tedge, rising or falling
vedge edgesrc 0 pwl(0 {vdd*(1-rising)} {tedge-tramp/2} {vdd*(1-rising)} {tedge+tramp/2} {vdd*rising})
redge edgesrc s0 1k
xtap0 vdd 0 s0 tp0 bp0 tapdriver

* other taps held, half high and half low
vhigh high 0 {vdd}
xtap1 vdd 0 high tp1 bp1 tapdriver
xtap2 vdd 0 0 tp2 bp2 tapdriver
xtap3 vdd 0 high tp3 bp3 tapdriver
xtap4 vdd 0 0 tp4 bp4 tapdriver
xtap5 vdd 0 high tp5 bp5 tapdriver
xtap6 vdd 0 0 tp6 bp6 tapdriver
xtan0 vdd 0 high tn0 bn0 tapdriver
xtan1 vdd 0 0 tn1 bn1 tapdriver
xtan2 vdd 0 high tn2 bn2 tapdriver
xtan3 vdd 0 0 tn3 bn3 tapdriver
xtan4 vdd 0 high tn4 bn4 tapdriver
xtan5 vdd 0 0 tn5 bn5 tapdriver
xtan6 vdd 0 high tn6 bn6 tapdriver

* sampler bank, outputs loaded as the logic inputs
xbank vdd 0 ck tp0 tp1 tp2 tp3 tp4 tp5 tp6 bp0 bp1 bp2 bp3 bp4 bp5 bp6
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 bn0 bn1 bn2 bn3 bn4 bn5 bn6
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qn0 qn1 qn2 qn3 qn4 qn5 qn6 mkp_sampler
cqp0 qp0 0 5f
cqp1 qp1 0 5f
cqp2 qp2 0 5f
cqp3 qp3 0 5f
cqp4 qp4 0 5f
cqp5 qp5 0 5f
cqp6 qp6 0 5f
cqn0 qn0 0 5f
cqn1 qn1 0 5f
cqn2 qn2 0 5f
cqn3 qn3 0 5f
cqn4 qn4 0 5f
cqn5 qn5 0 5f
cqn6 qn6 0 5f

.control
set num_threads=1
save v(ck) v(tp0) v(bp0) v(qp0) v(xbank.xsp0.latchp) v(xbank.xsp0.latchm) v(vdd)

* Values that must outlive a run are kept in variables, because vectors belong to
* the plot of the run that made them.
foreach direction 1 0
  alterparam rising = $direction

* calibrate with the tap edge far from the judged clock edge
  echo "sampler: calibration, direction $direction"
  alterparam tedge = 12n
  reset
  tran 10p 19n 0 10p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  set half = $&half
  set supply = $&supply
  meas tran tck when v(ck)=$half rise=2
  meas tran tcross when v(tp0)=v(bp0) cross=1
  let base = tck + 12n - tcross
  set base = $&base
  let capture = tck + 12.5n
  set capture = $&capture
  set tck = $&tck

* bracket the flip between -300 ps and +500 ps of tap-to-clock offset
  set lo = -300
  set hi = 500
  let td = $base + $lo*1e-12
  alterparam tedge = $&td
  reset
  tran 10p 19n 0 10p
  meas tran q find v(qp0) at=$capture
  let decision = q gt $half
  set dlo = $&decision
  let td = $base + $hi*1e-12
  alterparam tedge = $&td
  reset
  tran 10p 19n 0 10p
  meas tran q find v(qp0) at=$capture
  let decision = q gt $half
  if decision eq $dlo
    echo "sampler: no flip between -300 ps and +500 ps, direction $direction"
    quit 1
  end

* bisect to 0.01 ps
  set step = 0
  while $step < 17
    let middle = ($lo + $hi)/2
    let td = $base + middle*1e-12
    set middle = $&middle
    alterparam tedge = $&td
    reset
    tran 10p 19n 0 10p
    meas tran q find v(qp0) at=$capture
    let decision = q gt $half
    if decision eq $dlo
      set lo = $middle
    else
      set hi = $middle
    end
    let step = $step + 1
    set step = $&step
  end
  let flip = ($lo + $hi)/2
  set flip = $&flip
  echo "sampler: direction $direction flips at $flip ps"

* settling at decades of offset either side of the flip
* A decision that keeps the previous Q is timed on the latch nodes, because Q does not move.
  set worst = 0
  set unsettled = 0
  foreach offset 5 0.5 0.05 0.005 -0.005 -0.05 -0.5 -5
    let td = $base + ($flip + $offset)*1e-12
    alterparam tedge = $&td
    reset
    tran 10p 19n 0 10p
    let before = $tck - 0.5n
    meas tran qbefore find v(qp0) at=$&before
    meas tran q find v(qp0) at=$capture
    let moved = abs(q - qbefore) gt $half
    let spread = abs(v(xbank.xsp0.latchp) - v(xbank.xsp0.latchm))
    let quarter = $supply/4
    if moved
      meas tran tres when v(qp0)=$half cross=1 from=$tck
    else
      meas tran tres when spread=$&quarter rise=1 from=$tck
    end
    let resolve = (tres - $tck)*1e9
    let level = q/$supply
    let size = abs($offset)
    if level > 0.1 and level < 0.9
      echo "sampler: direction $direction, offset $offset ps, Q unsettled at the capture edge"
      if size > $unsettled
        set unsettled = $&size
      end
    else
      echo "sampler: direction $direction, offset $offset ps, resolved $&resolve ns after CK"
      if resolve > $worst
        set worst = $&resolve
      end
    end
  end

* dead band bound: twice the smallest offset beyond which every tried offset settled
  let bound = 0.01
  if $unsettled > 0
    let bound = 20*$unsettled
  end
  if $direction eq 1
    echo "flip_rise_ps = $flip"
    echo "dead_band_rise_ps = $&bound"
    echo "resolve_rise_ns = $worst"
  else
    echo "flip_fall_ps = $flip"
    echo "dead_band_fall_ps = $&bound"
    echo "resolve_fall_ns = $worst"
  end
end
* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
