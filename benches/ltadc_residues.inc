* Held residues and coarse code of each conversion of a converter bench. Needs the .csparam value
* conversions and the saved vectors v(valid), v(coarse) and the four rails of xadc.
*
* VALID is high for exactly the cycle after rise 18, so its width gives the clock of that
* conversion in either speed. The rails are read 5% of a cycle before rise 12, after the hold
* switches opened at the fall of cycle 11 and before the fine plates leave the zero.
.control
let held_a = v(xadc.rap) - v(xadc.ran)
let held_b = v(xadc.rbp) - v(xadc.rbn)

let n = 1
while n <= conversions
  meas tran valid_rise when v(valid)=0.9 rise=$&n
  meas tran valid_fall when v(valid)=0.9 fall=$&n
  let t_held = valid_rise - 6.05*(valid_fall - valid_rise)
  meas tran ra_$&n find held_a at=$&t_held
  meas tran rb_$&n find held_b at=$&t_held
  meas tran k_$&n find v(coarse) at=$&t_held
  print ra_$&n rb_$&n k_$&n
  let n = n + 1
end
.endc
