Raglan-Wordline sense amplifier testbench
* =============================================================================
* io.sp  Sense amplifier offset and resolution
* =============================================================================

* The smallest data-line split at SAE is that of the access bench's weak cell
* on the extracted core, 233 mV at slow, -40 C (the schematic's is above
* 500 mV). The bench resolves 230 mV, and the offset row asks for six sigmas
* within it.
.param split_mv = 230

.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vss   vss   0 0
vpre  pre_b 0 {vdd}
vwden wden  0 0
vdin  din   0 0

* SAE, reset 1 ns and evaluate 2 ns, twice
.param t_reset = 1n
.param t_eval  = 2n
.param t_edge  = 50p
vsae  sae   0 pulse(0 {vdd} {t_reset} {t_edge} {t_edge} {t_eval} {t_reset+t_eval+2*t_edge})

* -----------------------------------------------------------------------------
* Data lines
* -----------------------------------------------------------------------------
* The split under test is dl - dlb. The offset search sets trial_mv, and the
* resolution check sets direction to 1 for a read of 1 and -1 for a 0. Only
* the lower line moves, as in a read.
.param trial_mv  = 0
.param direction = 0
.param test_mv   = {trial_mv+direction*split_mv}

* A first read of 300 mV stores the opposite of the expected q (0 during the
* search). The lines move to the split under test in the following reset.
.param preset    = {direction < 0 ? 1 : 0}
.param first_dl  = {vdd-(1-preset)*0.3}
.param first_dlb = {vdd-preset*0.3}
.param test_dl   = {vdd-max(0,-test_mv)*1m}
.param test_dlb  = {vdd-max(0,test_mv)*1m}
.param t_move    = {t_reset+t_eval+2*t_edge+t_reset/4}
vdl   dl    0 pwl(0 {first_dl}  {t_move} {first_dl}  {t_move+t_edge} {test_dl})
vdlb  dlb   0 pwl(0 {first_dlb} {t_move} {first_dlb} {t_move+t_edge} {test_dlb})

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

* =============================================================================
* Offset search
* =============================================================================
* Bisection over +-250 mV to 0.06 mV. Every trial starts from a stored 0, so
* no trial inherits the previous decision. The state is kept in shell
* variables, because each tran opens a new plot that hides the last one's
* vectors.
set low = -250
set high = 250
set lost = 0
repeat 13
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam trial_mv = $middle
  reset
  tran 5p 6.15n
  let half = v(vdd)[0] / 2
  meas tran t_second when v(sae) = $&half rise = 2
  meas tran q_before find v(q) at = $&t_second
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
* Each read starts from the opposite q, left by the preset read, so a latch
* that fails to flip is counted.
alterparam trial_mv = 0
set errors = 0
set t_sense = 0
foreach sense 1 -1
  alterparam direction = $sense
  reset
  tran 5p 6.15n
  let half = v(vdd)[0] / 2
  let expect = $sense gt 0
  meas tran t_second when v(sae) = $&half rise = 2
  meas tran q_before find v(q) at = $&t_second
  let q_after = v(q)[length(v(q)) - 1]
  let right = ((q_before gt half) ne expect) and ((q_after gt half) eq expect)
  let errors = $errors + 1 - right
  set errors = "$&errors"

  * q crosses half VDD after the second SAE edge only in a right read.
  if right
    meas tran t_q when v(q) = $&half cross = 1 td = $&t_second
    let delay = t_q - t_second
    if delay gt $t_sense
      set t_sense = "$&delay"
    end
  end
  destroy all
end
echo "sense_errors = $errors"
if $errors eq 0
  let t_sense_ps = $t_sense * 1e12
  echo "t_sense_ps = $&t_sense_ps"
end
.endc

.end
