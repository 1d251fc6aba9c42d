* Input-referred noise of each comparator's input pair at its integration operating point
*
* The integration time T runs from the internal clock's edge until the pair's drains have
* fallen by the threshold of the cross-coupled NMOS, which then take over. The noise is
* integrated up to 1/(2 T); the latch nodes keep falling after T, so this errs towards more
* noise. The band starts at the resolution of a 4096-point fast record.

.csparam cmp_noise_vsup={vdd}
.csparam cmp_noise_flow={fclk_fast/20/4096}

* drain common mode, for the end of the integration
BCMC cmc 0 V = (v(xcmpc.xlatch.xp) + v(xcmpc.xlatch.xn))/2
BCMF cmf 0 V = (v(xcmpf.xlatch.xp) + v(xcmpf.xlatch.xn))/2

* holds, open until the noise run; each comparator's drains get their own level
VNLATCH nlatch 0 {vdd}
VNCXP ncxp 0 {vdd}
VNCXN ncxn 0 {vdd}
RNCXP ncxp xcmpc.xlatch.xp 1e15 noisy=0
RNCXN ncxn xcmpc.xlatch.xn 1e15 noisy=0
RNCLP nlatch xcmpc.xlatch.lp 1e15 noisy=0
RNCLN nlatch xcmpc.xlatch.ln 1e15 noisy=0
VNFXP nfxp 0 {vdd}
VNFXN nfxn 0 {vdd}
RNFXP nfxp xcmpf.xlatch.xp 1e15 noisy=0
RNFXN nfxn xcmpf.xlatch.xn 1e15 noisy=0
RNFLP nlatch xcmpf.xlatch.lp 1e15 noisy=0
RNFLN nlatch xcmpf.xlatch.ln 1e15 noisy=0

* differences of the drain currents, as voltages
HNCP ncp 0 VNCXP 1
HNC nc_out ncp VNCXN -1
HNFP nfp 0 VNFXP 1
HNF nf_out nfp VNFXN -1

.control
set num_threads=1
set numdgt=10
save xcmpc.xlatch.clki xcmpf.xlatch.clki cmc cmf

* integration time, one decision from reset at zero input
op
let vtn_coarse = @m.xcmpc.xlatch.xlnp.msky130_fd_pr__nfet_01v8[vth]
let vtn_fine = @m.xcmpf.xlatch.xlnp.msky130_fd_pr__nfet_01v8[vth]
set vtn_coarse = "$&vtn_coarse"
set vtn_fine = "$&vtn_fine"
alter @VCK[pwl] = [ 0 0 2n 0 3n $&cmp_noise_vsup ]
tran 0.05n 30n
let half = cmp_noise_vsup/2
let end_coarse = cmp_noise_vsup - $vtn_coarse
let end_fine = cmp_noise_vsup - $vtn_fine
meas tran m_start_coarse when v(xcmpc.xlatch.clki)=$&half rise=1
meas tran m_start_fine when v(xcmpf.xlatch.clki)=$&half rise=1
meas tran m_end_coarse when v(cmc)=$&end_coarse fall=1
meas tran m_end_fine when v(cmf)=$&end_fine fall=1
echo "@cmp_integration"
let vtn_coarse = $vtn_coarse
let vtn_fine = $vtn_fine
let t_coarse = m_end_coarse - m_start_coarse
let t_fine = m_end_fine - m_start_fine
print vtn_coarse vtn_fine t_coarse t_fine
set t_coarse = "$&t_coarse"
set t_fine = "$&t_fine"

* Noise with the clock high, the drains held half a threshold below VDD and the latch nodes at
* VDD through noiseless 1 ohm; the output is the difference of the drain currents. Every
* node is saved again for .noise.
delete all
alter @VCK[pwl] = [ 0 0 1 0 ]
alter VCK dc=$&cmp_noise_vsup
let drain_coarse = cmp_noise_vsup - $vtn_coarse/2
let drain_fine = cmp_noise_vsup - $vtn_fine/2
alter VNCXP dc=$&drain_coarse
alter VNCXN dc=$&drain_coarse
alter VNFXP dc=$&drain_fine
alter VNFXN dc=$&drain_fine
alter RNCXP 1
alter RNCXN 1
alter RNCLP 1
alter RNCLN 1
alter RNFXP 1
alter RNFXN 1
alter RNFLP 1
alter RNFLN 1

setplot const
let f_high = 1/(2*$t_coarse)
noise v(nc_out) VDC dec 10 $&cmp_noise_flow $&f_high
echo "@cmp_noise coarse"
let band_end = 1/(2*$t_coarse)
print band_end inoise_total

setplot const
let f_high = 1/(2*$t_fine)
noise v(nf_out) VDF dec 10 $&cmp_noise_flow $&f_high
echo "@cmp_noise fine"
let band_end = 1/(2*$t_fine)
print band_end inoise_total

alter VCK dc=0
alter RNCXP 1e15
alter RNCXN 1e15
alter RNCLP 1e15
alter RNCLN 1e15
alter RNFXP 1e15
alter RNFXN 1e15
alter RNFLP 1e15
alter RNFLN 1e15
.endc
