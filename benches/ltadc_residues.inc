* Held residues and coarse code of each conversion of a converter bench. Needs the .csparam value
* conversions and the saved vectors v(trkh), v(fz), v(coarse) and the four rails of xadc.
*
* The rails are read a fifth of the way back from the fall of FZ at rise 12, where the fine plates
* leave the zero, to the fall of TRKH at the fall of cycle 11, where the hold switches open. Both
* edges are read directly, because a clock period scaled from VALID carried the few nanoseconds
* of error of its edges past rise 12 under the slow clock's largest step. Each edge gets its own
* name and the reading time is dropped after use, because a meas or let that fails keeps the
* value of its name's last run.
.control
let held_a = v(xadc.rap) - v(xadc.ran)
let held_b = v(xadc.rbp) - v(xadc.rbn)

let n = 1
while n <= conversions
  meas tran hold_open_$&n when v(trkh)=0.9 fall=$&n
  meas tran plates_move_$&n when v(fz)=0.9 fall=$&n
  let t_held = plates_move_$&n - 0.2*(plates_move_$&n - hold_open_$&n)
  meas tran ra_$&n find held_a at=$&t_held
  meas tran rb_$&n find held_b at=$&t_held
  meas tran k_$&n find v(coarse) at=$&t_held
  print ra_$&n rb_$&n k_$&n
  unlet t_held
  let n = n + 1
end
.endc
