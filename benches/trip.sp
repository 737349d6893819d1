Raglan-Wordline latch trip point testbench
* =============================================================================
* trip.sp  Trip point of the sense latch on the bit slice
* =============================================================================

.include cells/core.sp

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Precharge ends, then the mux opens on floating lines as in the macro, where
* wlen follows the end of precharge. The charge is taken after the csel edge
* so that the step it puts on the lines is not in the split. The mux closes
* 0.6 ns after SAE, as the read-done path closes it in the macro. SAE stays
* high to the end, because at slow a latch 8 mV from its trip point took
* 1.2 ns to move q, and a q that has not moved reads as the old value.
.param t_pre   = 2n
.param t_csel  = 2.4n
.param t_pull  = 2.8n
.param w_pull  = 0.4n
.param t_sae   = 3.6n
.param t_close = 4.2n
.param t_stop  = 7n
.param t_edge  = 80p
.csparam t_pull = {t_pull}
.csparam w_pull = {w_pull}
.csparam t_stop = {t_stop}

* -----------------------------------------------------------------------------
* Supplies and ties
* -----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vsrc  vsrc 0 0
vwl   wl   0 0
vwden wden 0 0
vdin  din  0 0
vcs1  csel1   0 0
vcs1b csel1_b 0 {vdd}

* -----------------------------------------------------------------------------
* Controls from kit cells, 1 kohm sources with 80 ps edges
* -----------------------------------------------------------------------------
vpre pre_s 0 pwl(0 0 {t_pre} 0 {t_pre+t_edge} {vdd})
rpre pre_s pre_in 1k
xpre pre_b pre_in vdd vss sg13g2_buf_4

vcs  cs_s 0 pwl(0 0 {t_csel} 0 {t_csel+t_edge} {vdd} {t_close} {vdd} {t_close+t_edge} 0)
rcs  cs_s cs_in 1k
xcs  csel0   cs_in vdd vss sg13g2_buf_2
xcsb csel0_b csel0 vdd vss sg13g2_inv_2

* SAE carries the gates of the seven other slices and its wire, about 50 fF.
vsae sae_s 0 pwl(0 0 {t_sae} 0 {t_sae+t_edge} {vdd})
rsae sae_s sae_in 1k
xsa1 sae_mid sae_in  vdd vss sg13g2_buf_2
xsa2 sae     sae_mid vdd vss sg13g2_buf_4
csae sae 0 50f

* -----------------------------------------------------------------------------
* Charge taken from one line
* -----------------------------------------------------------------------------
* A positive pull on dl gives a negative split, one on dlb a positive split.
* The search below sets both amplitudes.
ipdl  dl  0 pulse(0 0 {t_pull} 50p 50p {w_pull} 1)
ipdlb dlb 0 pulse(0 0 {t_pull} 50p 50p {w_pull} 1)

* -----------------------------------------------------------------------------
* Slice
* -----------------------------------------------------------------------------
xcore wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+     pre_b csel0 csel0_b csel1 csel1_b wden din sae q dl dlb vdd vsrc vss core
cq    q 0 10f

* -----------------------------------------------------------------------------
* Defined start
* -----------------------------------------------------------------------------
* The operating point leaves the output latch and every cell at 0.59 V on both
* nodes. Rows store 0 and 1 in turn, so both bit lines of a column leak alike,
* and the control section starts the output latch at each value in turn.
.param q_start = 0
.ic v(xcore.xio.qd)={q_start*vdd} v(xcore.xio.qdb)={vdd-q_start*vdd}
.ic v(xcore.xcol0.x0.q)=0 v(xcore.xcol0.x0.qb)={vdd} v(xcore.xcol1.x0.q)=0 v(xcore.xcol1.x0.qb)={vdd}
.ic v(xcore.xcol0.x1.q)={vdd} v(xcore.xcol0.x1.qb)=0 v(xcore.xcol1.x1.q)={vdd} v(xcore.xcol1.x1.qb)=0
.ic v(xcore.xcol0.x2.q)=0 v(xcore.xcol0.x2.qb)={vdd} v(xcore.xcol1.x2.q)=0 v(xcore.xcol1.x2.qb)={vdd}
.ic v(xcore.xcol0.x3.q)={vdd} v(xcore.xcol0.x3.qb)=0 v(xcore.xcol1.x3.q)={vdd} v(xcore.xcol1.x3.qb)=0
.ic v(xcore.xcol0.x4.q)=0 v(xcore.xcol0.x4.qb)={vdd} v(xcore.xcol1.x4.q)=0 v(xcore.xcol1.x4.qb)={vdd}
.ic v(xcore.xcol0.x5.q)={vdd} v(xcore.xcol0.x5.qb)=0 v(xcore.xcol1.x5.q)={vdd} v(xcore.xcol1.x5.qb)=0
.ic v(xcore.xcol0.x6.q)=0 v(xcore.xcol0.x6.qb)={vdd} v(xcore.xcol1.x6.q)=0 v(xcore.xcol1.x6.qb)={vdd}
.ic v(xcore.xcol0.x7.q)={vdd} v(xcore.xcol0.x7.qb)=0 v(xcore.xcol1.x7.q)={vdd} v(xcore.xcol1.x7.qb)=0
.ic v(xcore.xcol0.x8.q)=0 v(xcore.xcol0.x8.qb)={vdd} v(xcore.xcol1.x8.q)=0 v(xcore.xcol1.x8.qb)={vdd}
.ic v(xcore.xcol0.x9.q)={vdd} v(xcore.xcol0.x9.qb)=0 v(xcore.xcol1.x9.q)={vdd} v(xcore.xcol1.x9.qb)=0
.ic v(xcore.xcol0.x10.q)=0 v(xcore.xcol0.x10.qb)={vdd} v(xcore.xcol1.x10.q)=0 v(xcore.xcol1.x10.qb)={vdd}
.ic v(xcore.xcol0.x11.q)={vdd} v(xcore.xcol0.x11.qb)=0 v(xcore.xcol1.x11.q)={vdd} v(xcore.xcol1.x11.qb)=0
.ic v(xcore.xcol0.x12.q)=0 v(xcore.xcol0.x12.qb)={vdd} v(xcore.xcol1.x12.q)=0 v(xcore.xcol1.x12.qb)={vdd}
.ic v(xcore.xcol0.x13.q)={vdd} v(xcore.xcol0.x13.qb)=0 v(xcore.xcol1.x13.q)={vdd} v(xcore.xcol1.x13.qb)=0
.ic v(xcore.xcol0.x14.q)=0 v(xcore.xcol0.x14.qb)={vdd} v(xcore.xcol1.x14.q)=0 v(xcore.xcol1.x14.qb)={vdd}
.ic v(xcore.xcol0.x15.q)={vdd} v(xcore.xcol0.x15.qb)=0 v(xcore.xcol1.x15.q)={vdd} v(xcore.xcol1.x15.qb)=0

.control
set num_threads = 1
option noinit
save v(vdd) v(sae) v(csel0) v(q) v(dl) v(dlb)

* shell copies, because each tran opens a new plot
let supply = @vdd[dc]
set supply = "$&supply"
set t_pull = "$&t_pull"
set w_pull = "$&w_pull"
set t_stop = "$&t_stop"

* =============================================================================
* Trip search
* =============================================================================
* The drive is the pull in uA, on dl when negative and on dlb when positive.
* Each of the two searches starts the output latch at one value. Trial 0
* pulls neither line and gives the kickback and the overshoot, trials 1 and 2
* check that the ends of the span decide 0 and 1, and the rest bisect the
* span. Figures start from a sentinel, because a failed measure keeps its old
* value.
set span = 20
set kicked = 0
foreach start 0 1
  alterparam q_start = $start
  reset
  set low = -$span
  set high = $span
  set split_low = 0
  set split_high = 0
  set trial = 0
  repeat 16
    set drive = 0
    if $trial eq 1
      set drive = $low
    end
    if $trial eq 2
      set drive = $high
    end
    if $trial gt 2
      let middle = ($low + $high) / 2
      set drive = "$&middle"
    end
    let pull_dl = ($drive lt 0) * abs($drive) * 1e-6
    let pull_dlb = ($drive gt 0) * abs($drive) * 1e-6
    alter @ipdl[pulse] = [ 0 $&pull_dl $t_pull 50e-12 50e-12 $w_pull 1 ]
    alter @ipdlb[pulse] = [ 0 $&pull_dlb $t_pull 50e-12 50e-12 $w_pull 1 ]
    tran 5p $t_stop 0 10p

    * An .ic on a node that is not there is ignored with a warning, so the
    * start of the output latch is checked on q.
    let half = $supply / 2
    if abs(v(q)[0] - $start * $supply) gt 0.1 * $supply
      echo "trip search failed: the output latch did not start at $start"
      quit 1
    end

    * split at the 50 % point of SAE and the decision
    let t_half = -1
    let dl_at = -9
    let dlb_at = -9
    meas tran t_half when v(sae) = $&half rise = 1
    if t_half le 0
      echo "trip search failed: no SAE edge"
      quit 1
    end
    meas tran dl_at find v(dl) at = $&t_half
    meas tran dlb_at find v(dlb) at = $&t_half
    if (dl_at lt -5) or (dlb_at lt -5)
      echo "trip search failed: no data-line level at SAE"
      quit 1
    end
    let split = (dl_at - dlb_at) * 1000
    let q_end = v(q)[length(v(q)) - 1]
    let one = q_end gt half
    let open = (q_end gt 0.2 * $supply) and (q_end lt 0.8 * $supply)
    echo "start $start trial $trial drive $drive uA split $&split mV q $&q_end"

    * kickback while the mux is open and the overshoot after csel rises
    if ($trial eq 0) and ($start eq 0)
      let tenth = $supply / 10
      let t_open = -1
      let t_start = -1
      let t_shut = -1
      meas tran t_open when v(csel0) = $&half rise = 1
      meas tran t_start when v(sae) = $&tenth rise = 1
      meas tran t_shut when v(csel0) = $&half fall = 1
      if (t_open le 0) or (t_start le 0) or (t_shut le 0)
        echo "trip search failed: no csel or SAE edge"
        quit 1
      end
      let dl_base = -9
      let dlb_base = -9
      let dl_low = -9
      let dlb_low = -9
      let dl_peak = -9
      let dlb_peak = -9
      meas tran dl_base find v(dl) at = $&t_start
      meas tran dlb_base find v(dlb) at = $&t_start
      meas tran dl_low min v(dl) from = $&t_start to = $&t_shut
      meas tran dlb_low min v(dlb) from = $&t_start to = $&t_shut
      meas tran dl_peak max v(dl) from = $&t_open to = $&t_start
      meas tran dlb_peak max v(dlb) from = $&t_open to = $&t_start
      let lost = (dl_base lt -5) or (dlb_base lt -5) or (dl_low lt -5) or (dlb_low lt -5)
      if lost or (dl_peak lt -5) or (dlb_peak lt -5)
        echo "trip search failed: no data-line level for the kickback or the overshoot"
        quit 1
      end
      let kick_dl = (dl_base - dl_low) * 1000
      let kick_dlb = (dlb_base - dlb_low) * 1000
      let kick = kick_dl
      if kick_dlb gt kick_dl
        let kick = kick_dlb
      end
      let kick_diff = kick_dl - kick_dlb
      let peak = dl_peak
      if dlb_peak gt dl_peak
        let peak = dlb_peak
      end
      let over = (peak - $supply) * 1000
      set kick_mv = "$&kick"
      set kick_diff_mv = "$&kick_diff"
      set dl_over_mv = "$&over"
      set kicked = 1
    end

    * ends of the span, then the bisection
    * A q still between the rails at the end of a bisection trial means that
    * the latch sat on its trip point for the whole evaluation, so the search
    * stops there. At the ends of the span it is a failure.
    if open and ($trial gt 0)
      if $trial lt 3
        echo "trip search failed: q undecided at $drive uA"
        quit 1
      end
      set split_low = "$&split"
      set split_high = "$&split"
      break
    end
    if $trial eq 1
      if one
        echo "trip search failed: a 1 at $low uA, so no flip lies in the span"
        quit 1
      end
      set split_low = "$&split"
    end
    if $trial eq 2
      if one eq 0
        echo "trip search failed: a 0 at $high uA, so no flip lies in the span"
        quit 1
      end
      set split_high = "$&split"
    end
    if $trial gt 2
      if one
        set high = $drive
        set split_high = "$&split"
      else
        set low = $drive
        set split_low = "$&split"
      end
    end
    let next = $trial + 1
    set trial = "$&next"
    destroy all
  end

  let trip = ($split_low + $split_high) / 2
  let bracket = $split_high - $split_low
  set trip_$start = "$&trip"
  set bracket_$start = "$&bracket"
end

* worst of the two starts
let trip = $trip_0
if abs($trip_1) gt abs($trip_0)
  let trip = $trip_1
end
let bracket = $bracket_0
if $bracket_1 gt $bracket_0
  let bracket = $bracket_1
end
if $kicked eq 0
  echo "trip search failed: no kickback figure"
  quit 1
end
echo "trip_mv = $&trip"
echo "trip_after_0_mv = $trip_0"
echo "trip_after_1_mv = $trip_1"
echo "trip_bracket_mv = $&bracket"
echo "kick_mv = $kick_mv"
echo "kick_diff_mv = $kick_diff_mv"
echo "dl_over_mv = $dl_over_mv"
.endc

.end
