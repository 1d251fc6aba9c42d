* Tracked rails of both paths against the amplifier input, in each speed
*
* The sign-off environment runs ngspice in HSPICE mode, which solves every point of a DC
* sweep from scratch, and on this core each such point takes gmin stepping. The sweep is
* therefore a transient of 90 s in which VSW follows time, so each point starts from the one
* before; over steps of seconds the capacitors carry femtoamperes and every point is a DC
* solution. Backward Euler keeps the trapezoidal rule's ringing out of the long steps.
* characterise.py puts the points on a 2 mV grid and checks the way up against the way down.
* The tolerances are ten times tighter than those of the core's offset bench, since the table
* carries the offsets.

.csparam core_vsup={vdd}

.control
set num_threads=1
set numdgt=10
delete all
save v(vda) v(rap) v(ran) v(rbp) v(rbn)
option reltol=1e-6 vntol=1e-8 method=gear maxord=1
alter @VSW[pwl] = [ 0 0 30 30 90 90 ]

foreach fast $core_speeds
  let spd_level = core_vsup*$fast
  alter VSPD dc=$&spd_level
  tran 1 90 0 2
  echo "@core_table $fast"
  let grid_step = 2m
  print grid_step
  let vin = v(vda)
  let rap = v(rap)
  let ran = v(ran)
  let rbp = v(rbp)
  let rbn = v(rbn)
  let k = 0
  while k < length(vin)
    print vin[$&k] rap[$&k] ran[$&k] rbp[$&k] rbn[$&k]
    let k = k + 1
  end
end
alter VSPD dc=$&core_vsup
alter @VSW[pwl] = [ 0 0 1 0 ]
option method=trap maxord=2
.endc
