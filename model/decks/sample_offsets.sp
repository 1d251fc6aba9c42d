* Offsets left by the reset switches: CDAC top plates after sampling, FP/FN after release
*
* FP/FN are read before the input switches open, since the CDACs' switching reaches them
* through VCM. The DC values follow the PWL starts, since ngspice takes the operating point
* from the DC values.

.csparam offsets_vsup={vdd}
.csparam offsets_tclk={1/fclk_fast}

.control
set num_threads=1
set numdgt=10
save xadc.ap xadc.an xadc.bp xadc.bn xadc.fp xadc.fn
option reltol=1e-4

* fast cycle 0 from its rise, inputs at VCM; top plates read 2 ns before the first decision
setplot const
let vsup = offsets_vsup
let t_release = 2n
let t_release_end = t_release + 1n
let t_open = t_release + offsets_tclk/2
let t_open_end = t_open + 1n
let t_fine = t_open - 2n
let t_top = t_release + offsets_tclk - 2n
alter VRST dc=$&vsup
alter VFRST dc=$&vsup
alter VTRK dc=$&vsup
alter @VRST[pwl] = [ 0 $&vsup $&t_release $&vsup $&t_release_end 0 ]
alter @VFRST[pwl] = [ 0 $&vsup $&t_release $&vsup $&t_release_end 0 ]
alter @VTRK[pwl] = [ 0 $&vsup $&t_open $&vsup $&t_open_end 0 ]

tran 5n $&t_top
meas tran m_fp find v(xadc.fp) at=$&t_fine
meas tran m_fn find v(xadc.fn) at=$&t_fine
echo "@sample_offsets"
let last = length(time) - 1
let ap = v(xadc.ap)[last]
let an = v(xadc.an)[last]
let bp = v(xadc.bp)[last]
let bn = v(xadc.bn)[last]
let fp = m_fp
let fn = m_fn
print ap an bp bn fp fn

alter VRST dc=0
alter VFRST dc=0
alter VTRK dc=0
alter @VRST[pwl] = [ 0 0 1 0 ]
alter @VFRST[pwl] = [ 0 0 1 0 ]
alter @VTRK[pwl] = [ 0 0 1 0 ]
.endc
