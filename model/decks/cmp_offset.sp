* Comparator input offsets by bisection over +/-16 mV, both comparators at once

* One decision from reset a step, the latch nodes read 40 ns after the clock. OUTP goes high
* when LP falls, so LN above LP is a 1.

.csparam cmp_vsup={vdd}
.csparam cmp_t_rise=2n
.csparam cmp_t_read=42n

.control
set num_threads=1
set numdgt=10
delete all
save xcmpc.xlatch.lp xcmpc.xlatch.ln xcmpf.xlatch.lp xcmpf.xlatch.ln

let t_rise_end = cmp_t_rise + 1n
alter @VCK[pwl] = [ 0 0 $&cmp_t_rise 0 $&t_rise_end $&cmp_vsup ]

* The bounds are strings, since every transient starts a plot of its own.
set coarse_lo = -16e-3
set coarse_hi = 16e-3
set fine_lo = -16e-3
set fine_hi = 16e-3
repeat 13
  let coarse_mid = ($coarse_lo + $coarse_hi)/2
  let fine_mid = ($fine_lo + $fine_hi)/2
  set coarse_mid = "$&coarse_mid"
  set fine_mid = "$&fine_mid"
  alter VDC dc=$coarse_mid
  alter VDF dc=$fine_mid
  tran 0.2n $&cmp_t_read
  let last = length(time) - 1
  let coarse_sign = v(xcmpc.xlatch.ln)[last] - v(xcmpc.xlatch.lp)[last]
  let fine_sign = v(xcmpf.xlatch.ln)[last] - v(xcmpf.xlatch.lp)[last]
  if coarse_sign > 0
    set coarse_hi = $coarse_mid
  else
    set coarse_lo = $coarse_mid
  end
  if fine_sign > 0
    set fine_hi = $fine_mid
  else
    set fine_lo = $fine_mid
  end
end

echo "@cmp_offset"
let limit = 16e-3
let coarse_lo = $coarse_lo
let coarse_hi = $coarse_hi
let fine_lo = $fine_lo
let fine_hi = $fine_hi
print limit coarse_lo coarse_hi fine_lo fine_hi

alter VDC dc=0
alter VDF dc=0
alter @VCK[pwl] = [ 0 0 1 0 ]
.endc
