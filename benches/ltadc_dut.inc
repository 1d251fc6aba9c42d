* Converter under test: pins with their source impedances, sequencer and bridges
*
* The deck defines the ideal sources vinp_src, vinn_src, clk_src, start_src, rstn_src and
* speed_src, the model ltadc_seq_model (d_cosim, whose path needs $ROOT), and includes
* cells/ltadc_analog.spice and the supplies (benches/ltadc_supplies.inc, or ramped sources of
* the same names). Sequencer vectors, most significant bit first:
*   din  = cmp_fine cmp_coarse speed start rst_n clk
*   code = valid data[9:0]
*   ctrl = spd cmp_fine_clk fdac_code[5:0] fdac_zero fdac_rst hold_trk cmp_coarse_clk
*          cdac_aux cdac_dn[6:1] cdac_up[5:1] cdac_trk cdac_rst

* supplies and references
Rvdd vdd_src vdd 1
Vvss vss 0 0
Rvrefp vrefp_src vrefp 100
Rvrefn vrefn_src vrefn 100
Rvcm vcm_src vcm 1k

* bias current source impedance
Ribias ibias_sup ibias 10meg
Cibias ibias_sup ibias 1p

* analog and digital inputs
Rvinp vinp_src vinp 1k
Rvinn vinn_src vinn 1k
Rclk clk_src clk 50
Rstart start_src start 50
Rrstn rstn_src rstn 50
Rspeed speed_src speed 50

* sequencer
Aadc [cmpf cmpc speed start rstn clk] [din5 din4 din3 din2 din1 din0] ltadc_in_bridge
Aseq [din5 din4 din3 din2 din1 din0]
+ [qvalid qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0
+  qspd qckf qf5 qf4 qf3 qf2 qf1 qf0 qfz qfrst qtrkh qckc qaux qdn6 qdn5 qdn4 qdn3 qdn2 qdn1
+  qup5 qup4 qup3 qup2 qup1 qtrk qrst] ltadc_seq_model
Actrl [qspd qckf qf5 qf4 qf3 qf2 qf1 qf0 qfz qfrst qtrkh qckc qaux qdn6 qdn5 qdn4 qdn3 qdn2 qdn1
+  qup5 qup4 qup3 qup2 qup1 qtrk qrst]
+ [spd ckf f5 f4 f3 f2 f1 f0 fz frst trkh ckc aux dn6 dn5 dn4 dn3 dn2 dn1
+  up5 up4 up3 up2 up1 trk rst] ltadc_out_bridge
Acode [qvalid qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0]
+ [valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] ltadc_out_bridge
.model ltadc_in_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model ltadc_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output loads
Cvalid valid 0 10f
Cd9 d9 0 10f
Cd8 d8 0 10f
Cd7 d7 0 10f
Cd6 d6 0 10f
Cd5 d5 0 10f
Cd4 d4 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f

* Output code as one number, read by the measurements only
Bcode code 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6)
+ + 128*v(d7) + 256*v(d8) + 512*v(d9)) / {vdd}

* Coarse code k as one number, from the coarse DAC controls that hold it until rise 12
Bcoarse coarse 0 V = (32*v(up1) + 16*v(up2) + 8*v(up3) + 4*v(up4) + 2*v(up5) + {vdd} - v(dn6))
+ / {vdd}

* analog top
Xadc vdd vss vinp vinn vrefp vrefn vcm ibias
+ rst trk up1 up2 up3 up4 up5 dn1 dn2 dn3 dn4 dn5 dn6 aux ckc trkh frst fz f5 f4 f3 f2 f1 f0 ckf spd
+ cmpc cmpf ltadc_analog
