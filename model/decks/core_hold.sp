* Hold pedestal and hold memory of both paths, in each speed
*
* The rails follow the amplifier outputs a little through the open hold switches, so the held
* zero is read before the inputs step, and the held far value after they return to zero, as
* the CDACs do at the rise of cycle 12. The amplifiers settle on the new input while the rails
* hold, so the memory is that of the hold nodes alone. Readings are taken as differences from
* 1 V, which keeps their digits through meas.

.csparam core_hold_vsup={vdd}
.csparam core_hold_tfast={1/fclk_fast}
.csparam core_hold_tslow={1/fclk_slow}
.csparam core_hold_step=40m

.control
set num_threads=1
set numdgt=10
delete all
save v(rap) v(ran) v(rbp) v(rbn)
option reltol=1e-4

* Times and levels live in the constants plot, where every later plot still sees them.
foreach fast $core_speeds
  setplot const
  let spd_level = core_hold_vsup*$fast
  alter VSPD dc=$&spd_level
  let tc = core_hold_tslow + (core_hold_tfast - core_hold_tslow)*$fast
  let tmax = tc/25
  let vsup = core_hold_vsup
  let x = core_hold_step
  let x_b = -2*core_hold_step
  * open, step while held, close as at the fall of cycle 6, reopen as at the fall of cycle 11,
  * inputs back to zero half a cycle later
  let t_open = 10n
  let t_open_end = t_open + 1n
  let t_step = t_open + 1.5*tc
  let t_step_end = t_step + 1n
  let t_close = t_step + 5*tc
  let t_close_end = t_close + 1n
  let t_reopen = t_close + 5*tc
  let t_reopen_end = t_reopen + 1n
  let t_back = t_reopen + 0.5*tc
  let t_back_end = t_back + 1n
  let t_stop = t_back + tc
  alter @VTRKH[pwl] = [ 0 $&vsup $&t_open $&vsup $&t_open_end 0 $&t_close 0 $&t_close_end $&vsup $&t_reopen $&vsup $&t_reopen_end 0 ]
  alter @VDA[pwl] = [ 0 0 $&t_step 0 $&t_step_end $&x $&t_back $&x $&t_back_end 0 ]
  alter @VDB[pwl] = [ 0 0 $&t_step 0 $&t_step_end $&x_b $&t_back $&x_b $&t_back_end 0 ]

  tran $&tmax $&t_stop
  foreach rail rap ran rbp rbn
    let rel_$rail = v($rail) - 1
    meas tran m_tracked_$rail find rel_$rail at=$&t_open
    meas tran m_held_$rail find rel_$rail at=$&t_step
    meas tran m_closing_$rail find rel_$rail at=$&t_close
    meas tran m_step_$rail find rel_$rail at=$&t_reopen
  end
  let last = length(time) - 1
  echo "@core_hold $fast"
  let vin_a = core_hold_step
  let vin_b = -core_hold_step
  print vin_a vin_b
  foreach rail rap ran rbp rbn
    let zero_tracked_$rail = m_tracked_$rail + 1
    let zero_held_$rail = m_held_$rail + 1
    let closing_$rail = m_closing_$rail + 1
    let step_tracked_$rail = m_step_$rail + 1
    let step_held_$rail = v($rail)[last]
    print zero_tracked_$rail zero_held_$rail closing_$rail step_tracked_$rail step_held_$rail
  end
end

alter VSPD dc=$&core_hold_vsup
alter @VTRKH[pwl] = [ 0 $&core_hold_vsup 1 $&core_hold_vsup ]
alter @VDA[pwl] = [ 0 0 1 0 ]
alter @VDB[pwl] = [ 0 0 1 0 ]
.endc
