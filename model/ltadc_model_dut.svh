// Sequencer and analog model wired as in ltadc_analog. The including bench declares clk, rst_n,
// start, speed, vinp, vinn, noise and seed.

logic       cmp_coarse, cmp_fine;
logic       cdac_rst, cdac_trk, cdac_aux, cmp_coarse_clk, hold_trk;
logic [5:1] cdac_up;
logic [6:1] cdac_dn;
logic       fdac_rst, fdac_zero, cmp_fine_clk, spd, valid;
logic [5:0] fdac_code;
logic [9:0] data;

ltadc_seq sequencer (.*);

ltadc_analog_model analog (
  .VINP(vinp), .VINN(vinn),
  .RST(cdac_rst), .TRK(cdac_trk), .UP(cdac_up), .DN(cdac_dn), .AUX(cdac_aux),
  .CKC(cmp_coarse_clk), .TRKH(hold_trk),
  .FRST(fdac_rst), .FZ(fdac_zero), .F(fdac_code), .CKF(cmp_fine_clk), .SPD(spd),
  .NOISE(noise), .SEED(seed),
  .CMPC(cmp_coarse), .CMPF(cmp_fine)
);
