* Noise of the held rails while they track, in each speed
*
* With the hold switches closed, the output noise integrated over frequency holds the
* amplifier and follower noise within the hold bandwidth and the kT/C of the hold nodes. The
* band runs from the resolution of a 4096-point record at the speed's sample rate to 10 GHz.
* Path A stands for both paths, and its run lists each device's share for the check that the
* poly load resistors make noise.

.csparam core_noise_vsup={vdd}
.csparam core_noise_ffast={fclk_fast/20/4096}
.csparam core_noise_fslow={fclk_slow/20/4096}

.control
set num_threads=1
set numdgt=10
delete all

foreach fast $core_speeds
  setplot const
  let spd_level = core_noise_vsup*$fast
  alter VSPD dc=$&spd_level
  let f_low = core_noise_fslow + (core_noise_ffast - core_noise_fslow)*$fast

  noise v(rap,ran) VDA dec 10 $&f_low 10g 1
  echo "@core_noise $fast"
  print all
end

alter VSPD dc=$&core_noise_vsup
.endc
