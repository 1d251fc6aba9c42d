ltadc_core DC transfer of both paths, gain and interpolation error, fast and slow

* supplies and bias
VDDS vdd_src 0 {vdd}
RDD vdd_src vdd 1
IBS vdd ibias {ibias}
RBS vdd ibias 10meg
CBS vdd ibias 1p
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 1k

* controls: tracking, speed set in .control
VTRK trkh 0 {vdd}
VSPD spd 0 {vdd}

* both paths get the same differential input
VDIF vd 0 0
EAP inap vcm vd 0 0.5
EAN inan vcm vd 0 -0.5
EBP inbp vcm vd 0 0.5
EBN inbn vcm vd 0 -0.5

XBIAS ibias spd pbias pcas pfol vdd 0 ltadc_bias
XCORE inap inan inbp inbn rap ran rbp rbn trkh spd ibias pbias pcas pfol vdd 0 ltadc_core

* rail load of the fine DAC
CRAP rap 0 0.5p
CRAN ran 0 0.5p
CRBP rbp 0 0.5p
CRBN rbn 0 0.5p

.save v(vd) v(rap) v(ran) v(rbp) v(rbn)

.control
set num_threads=1

* The sweep step is a*Delta/80 with a = 0.65, so index i on path A and index i-80
* on path B hold residues exactly one coarse step apart. Index 236 is zero input.
let step = 0.65*31.25e-3/80
let lsb_in = 0.65*2/1024

foreach fast 1 0
  if $fast = 0
    alter VSPD dc=0
  end
  dc VDIF -59.921875m 59.921875m 0.25390625m
  let vin = v(vd)
  let ya = v(rap)-v(ran)
  let yb = v(rbp)-v(rbn)

  * gain and common mode at zero
  let gain_a = (ya[237]-ya[235])/(vin[237]-vin[235])
  let gain_b = (yb[237]-yb[235])/(vin[237]-vin[235])
  let rail_cm = (v(rap)[236]+v(ran)[236]+v(rbp)[236]+v(rbn)[236])/4

  * interpolation of residue r on A with r-1 on B, r from -0.3 to 1.3 steps
  let fa = ya[212,340]
  let fb = yb[132,260]
  let ideal = 16*vin[212,340]/(80*step)
  let interp_err_lsb = vecmax(abs(16*fa/(fa-fb)-ideal))

  * deviation from the chord over each path's own residue range
  let slope_a = (ya[340]-ya[212])/(vin[340]-vin[212])
  let dev_a = ya[212,340]-ya[212]-slope_a*(vin[212,340]-vin[212])
  let line_dev_a_lsb = vecmax(abs(dev_a))/slope_a/lsb_in
  let slope_b = (yb[260]-yb[132])/(vin[260]-vin[132])
  let dev_b = yb[132,260]-yb[132]-slope_b*(vin[132,260]-vin[132])
  let line_dev_b_lsb = vecmax(abs(dev_b))/slope_b/lsb_in

  * swing at the ends of the sweep
  let swing_min = vecmin(v(rap))
  let swing_max = vecmax(v(rap))

  if $fast = 1
    print gain_a gain_b rail_cm interp_err_lsb line_dev_a_lsb line_dev_b_lsb swing_min swing_max
  else
    let gain_a_slow = gain_a
    let gain_b_slow = gain_b
    let rail_cm_slow = rail_cm
    let interp_err_slow_lsb = interp_err_lsb
    let line_dev_a_slow_lsb = line_dev_a_lsb
    let line_dev_b_slow_lsb = line_dev_b_lsb
    print gain_a_slow gain_b_slow rail_cm_slow interp_err_slow_lsb line_dev_a_slow_lsb line_dev_b_slow_lsb
  end
end
.endc
.end
