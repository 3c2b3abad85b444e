* tuning at -FS and +FS
.include benches/core_harness.sp

* Each level is its own transient from the active operating point, with the taps
* held in alternate states so that each ring starts at once. X then starts at its
* level instead of slewing to it at about 0.26 V/us after a step.
.param vcm=0.6 full=0.2
.ic v(tp0)=0 v(tp1)={vdd} v(tp2)=0 v(tp3)={vdd} v(tp4)=0 v(tp5)={vdd} v(tp6)={vdd}
.ic v(tn0)=0 v(tn1)={vdd} v(tn2)=0 v(tn3)={vdd} v(tn4)=0 v(tn5)={vdd} v(tn6)={vdd}

* power-down low throughout, inputs at -FS
vpd pd_source 0 0
vinp inp_source 0 dc {vcm-full/2}
vinn inn_source 0 dc {vcm+full/2}

.control
save v(vdd) v(tp0) v(tn0)
let vhigh = @vinn[dc]
let vlow = @vinp[dc]
set vhigh = "$&vhigh"
set vlow = "$&vlow"
set ok = 1
set fr = ( )

* Shell variables carry the figures, because every transient opens a new plot.
* Frequencies in the order P at -FS, N at -FS, P at +FS, N at +FS
foreach level 0 1
  if $level = 1
    alter vinp dc = $vhigh
    alter vinn dc = $vlow
  end
  tran 100p 0.45u
  let half = vecmax(v(vdd))/2

  * whole periods of each ring between its first and last rise after 0.2 us
  foreach tap tp0 tn0
    let wa = 0
    let wb = 0
    let wl = 0
    meas tran wa when v($tap)=half rise=1 from=0.2u
    meas tran wb when v($tap)=half rise=2 from=0.2u
    meas tran wl when v($tap)=half rise=LAST from=0.2u
    let f = 0
    * a failed measure leaves 0; a rise at the window's start may read a few fs early
    if wa < 0.1u or wb <= wa or wl < wb
      set ok = 0
    else
      let f = floor((wl - wa)/(wb - wa) + 0.5)/(wl - wa)/1e6
    end
    set fr = ( $fr $&f )
  end
end

if $ok = 0
  echo "tuning: a ring did not run a whole period in a window, so no figure is printed"
else
  let fr = vector(4)
  let fr[0] = $fr[1]
  let fr[1] = $fr[2]
  let fr[2] = $fr[3]
  let fr[3] = $fr[4]
  let fmin = vecmin(fr)
  let fmax = vecmax(fr)
  let span = abs(fr[2] - fr[0])
  if abs(fr[3] - fr[1]) < span
    let span = abs(fr[3] - fr[1])
  end
  echo "fp_neg_mhz = $fr[1]"
  echo "fn_neg_mhz = $fr[2]"
  echo "fp_pos_mhz = $fr[3]"
  echo "fn_pos_mhz = $fr[4]"
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "span_mhz = $&span"
end

* CPU time of this run, for the README's table (scripts/cpu_table.py)
rusage time
.endc
.end
