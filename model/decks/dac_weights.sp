* Group weights of both CDACs and the fine DAC, from the elastance of their nodes
*
* A current into the P node at 0 degrees and one into the N node at 90 degrees give all four
* entries of the pair's inverse capacitance in one run. The current that the plates pass to
* the shared references and rails couples the two nodes resistively, which the 90 degrees
* would mix into the result; that coupling does not fall with frequency and the capacitive
* part does, so two frequencies separate them. A group's weight is its capacitance times the
* elastance, so the group capacitances are printed with it. The CDAC currents are 100 times
* smaller than the fine DAC's, because part of what they drive reaches FP/FN through the
* amplifiers and rails.

IWAP 0 xadc.ap dc 0 ac 0 0
IWAN 0 xadc.an dc 0 ac 0 90
IWBP 0 xadc.bp dc 0 ac 0 0
IWBN 0 xadc.bn dc 0 ac 0 90
IWFP 0 xadc.fp dc 0 ac 0 0
IWFN 0 xadc.fn dc 0 ac 0 90

.csparam weights_cdac_drive=0.01
.csparam weights_fdac_drive=1

.control
set num_threads=1
set numdgt=10
alter RHAP 1
alter RHAN 1
alter RHBP 1
alter RHBN 1
alter RHFP 1
alter RHFN 1
alter IWAP acmag=$&weights_cdac_drive
alter IWAN acmag=$&weights_cdac_drive
alter IWBP acmag=$&weights_cdac_drive
alter IWBN acmag=$&weights_cdac_drive
alter IWFP acmag=$&weights_fdac_drive
alter IWFN acmag=$&weights_fdac_drive

ac lin 3 10k 30k
echo "@dac_weights"
let cdac_drive = weights_cdac_drive
let fdac_drive = weights_fdac_drive
print cdac_drive fdac_drive
* ngspice gives a linear sweep of two points only its first, so the ends of three are used.
foreach k 0 2
  let freq = real(frequency[$k])
  let a_p_re = real(v(xadc.ap)[$k])
  let a_p_im = imag(v(xadc.ap)[$k])
  let a_n_re = real(v(xadc.an)[$k])
  let a_n_im = imag(v(xadc.an)[$k])
  let b_p_re = real(v(xadc.bp)[$k])
  let b_p_im = imag(v(xadc.bp)[$k])
  let b_n_re = real(v(xadc.bn)[$k])
  let b_n_im = imag(v(xadc.bn)[$k])
  let f_p_re = real(v(xadc.fp)[$k])
  let f_p_im = imag(v(xadc.fp)[$k])
  let f_n_re = real(v(xadc.fn)[$k])
  let f_n_im = imag(v(xadc.fn)[$k])
  echo "@dac_weights $k"
  print freq a_p_re a_p_im a_n_re a_n_im b_p_re b_p_im b_n_re b_n_im f_p_re f_p_im f_n_re f_n_im
end

alter IWAP acmag=0
alter IWAN acmag=0
alter IWBP acmag=0
alter IWBN acmag=0
alter IWFP acmag=0
alter IWFN acmag=0
alter RHAP 1e15
alter RHAN 1e15
alter RHBP 1e15
alter RHBN 1e15
alter RHFP 1e15
alter RHFN 1e15
.endc
