Raglan-Wordline sense amplifier testbench
* =============================================================================
* io.sp  Sense amplifier offset and resolution
* =============================================================================

* The bench resolves 75 mV, six sigmas of the latch's 12 mV offset budget
* plus 3 mV for the trip point of the drawn slice. The weak cell's split at
* SAE on the extracted slice is still far larger (376.7 mV at slow, -40 C,
* CI b6357be), until SAE is brought forward.
.param split_mv = 75
.csparam split_mv = {split_mv}

* trtol=1 lets the 50 ps maximum step of the tran lines below place a flip
* about as closely as a 5 ps fixed step does, in under a third of the time
* steps. With the default trtol a larger step moves flips towards zero.
.options method=gear reltol=1e-4 trtol=1

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vss   vss   0 0
vpre  pre_b 0 {vdd}
vwden wden  0 0
vdin  din   0 0

* SAE, reset 1 ns and evaluate 2 ns, repeated
.param t_reset = 1n
.param t_eval  = 2n
.param t_edge  = 50p
.csparam t_reset = {t_reset}
.csparam t_eval  = {t_eval}
.csparam t_edge  = {t_edge}
vsae  sae   0 pulse(0 {vdd} {t_reset} {t_edge} {t_edge} {t_eval} {t_reset+t_eval+2*t_edge})

* -----------------------------------------------------------------------------
* Data lines
* -----------------------------------------------------------------------------
* The split under test is dl - dlb, and only the lower line moves, as in a
* read. The lines change a quarter of the way into each reset. The control
* section rewrites both waveforms before every transient, so these are only
* the first read of a search (300 mV for a 0) and a trial at 0 mV.
.param t_move = {t_reset+t_eval+2*t_edge+t_reset/4}
vdl   dl    0 pwl(0 {vdd-0.3} {t_move} {vdd-0.3} {t_move+t_edge} {vdd})
vdlb  dlb   0 pwl(0 {vdd}     {t_move} {vdd}     {t_move+t_edge} {vdd})

* -----------------------------------------------------------------------------
* Amplifier and output load
* -----------------------------------------------------------------------------
xio   dl dlb pre_b wden din sae q vdd vss io
cq    q     0 10f

* Start the output latch at q = 0. Both of its inputs are low while SAE is
* low, so the operating point alone would leave it undecided.
.ic v(xio.qd)=0 v(xio.qdb)={vdd}

.control
set num_threads = 1
option noinit
save v(sae) v(q) v(vdd)

* read timing
let supply = @vdd[dc]
let period = t_reset + t_eval + 2 * t_edge
let move_1 = period + t_reset / 4
let move_2 = 2 * period + t_reset / 4
let arrive_1 = move_1 + t_edge
let arrive_2 = move_2 + t_edge
let stop_2 = period + t_reset + t_edge + t_eval
let stop_3 = stop_2 + period + t_edge
let preset_dl = supply - 0.3

* =============================================================================
* Offset search
* =============================================================================
* Bisection over +-250 mV in 11 trials. The search's resolution is its last
* bracket, 500 mV / 2^11 = 0.244 mV, and offset_mv, the bracket's middle,
* lies within 0.122 mV of the simulated flip. Each trial is its own
* transient, a read of 300 mV that stores 0 and then the trial read, so no
* trial inherits the previous decision. The bounds are kept in shell
* variables, because each tran opens a new plot that hides the last one's
* vectors.
set low = -250
set high = 250
set lost = 0
repeat 11
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let trial_dl = supply - (middle lt 0) * abs(middle) * 1e-3
  let trial_dlb = supply - (middle gt 0) * abs(middle) * 1e-3
  alter @vdl[pwl] = [ 0 $&preset_dl $&move_1 $&preset_dl $&arrive_1 $&trial_dl ]
  alter @vdlb[pwl] = [ 0 $&supply $&move_1 $&supply $&arrive_1 $&trial_dlb ]
  tran 5p $&stop_2 0 50p
  let half = v(vdd)[0] / 2
  meas tran t_trial when v(sae) = $&half rise = 2
  meas tran q_before find v(q) at = $&t_trial
  let lost = $lost + (q_before gt half)
  set lost = "$&lost"
  let one = v(q)[length(v(q)) - 1] gt half
  if one
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end

* A bound that never moved means the flip lies outside the span.
let failed = ($low eq -250) or ($high eq 250) or ($lost gt 0)
if failed
  echo "offset search failed: no flip inside +-250 mV or a preset read lost"
  quit 1
end
let offset_mv = ($low + $high) / 2
echo "offset_mv = $&offset_mv"

* =============================================================================
* Resolution at split_mv
* =============================================================================
* One transient of three reads: 300 mV for a 0, then split_mv for a 1, then
* split_mv for a 0, run to the end of the last SAE fall. Each judged read
* starts from the opposite q, so a latch that fails to flip is counted, and a
* failed read for a 1 also fails the read for a 0 that follows it.
let split_dl = supply - split_mv * 1e-3
alter @vdl[pwl] = [ 0 $&preset_dl $&move_1 $&preset_dl $&arrive_1 $&supply $&move_2 $&supply $&arrive_2 $&split_dl ]
alter @vdlb[pwl] = [ 0 $&supply $&move_1 $&supply $&arrive_1 $&split_dl $&move_2 $&split_dl $&arrive_2 $&supply ]
tran 5p $&stop_3 0 50p
let half = v(vdd)[0] / 2
set errors = 0
set t_sense = 0
foreach read 2 3
  let expect = $read eq 2
  meas tran t_read when v(sae) = $&half rise = $read
  meas tran t_done when v(sae) = $&half fall = $read
  meas tran q_before find v(q) at = $&t_read
  meas tran q_after find v(q) at = $&t_done
  let right = ((q_before gt half) ne expect) and ((q_after gt half) eq expect)
  let errors = $errors + 1 - right
  set errors = "$&errors"

  * q crosses half VDD after SAE rises only in a right read.
  if right
    meas tran t_q when v(q) = $&half cross = 1 td = $&t_read
    let delay = t_q - t_read
    if delay gt $t_sense
      set t_sense = "$&delay"
    end
  end
end
echo "sense_errors = $errors"
if $errors eq 0
  let t_sense_ps = $t_sense * 1e12
  echo "t_sense_ps = $&t_sense_ps"
end
.endc

.end
