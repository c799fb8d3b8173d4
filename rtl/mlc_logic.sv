// Calibration and lock logic of the clock multiplier, clocked by clk_logic (fref / 2).
// It holds the register block, the sequencer, the fdiv counter and the synchronisers for the
// asynchronous arbiter and lock-window inputs. cp_en is retimed on falling fdiv edges, which in
// lock lie half a reference period from the PFD's edges, so the pump starts and stops between
// two PFD pulses.
module mlc_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       fdiv,
  input  logic       early,
  input  logic       in_window,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [5:0] icp,
  output logic [6:0] inj_dly,
  output logic [1:0] vforce,
  output logic       cp_en,
  output logic       inj_en,
  output logic       loop_en,
  output logic       tap_on,
  output logic       width_sel,
  output logic       bias_en,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail,
  output logic [2:0] state
);

  logic        start, enable, mode64, realign_en;
  logic        band_ovr, icp_ovr, dly_ovr, force_ovr;
  logic [4:0]  band_value, seq_band;
  logic [5:0]  icp_value, seq_icp;
  logic [6:0]  dly_value, seq_dly;
  logic [1:0]  force_value, seq_force;
  logic [11:0] k64, k50;
  logic        early_sync, in_window_sync;
  logic        gate;
  logic [15:0] count;
  logic [15:0] last_count;
  logic [7:0]  dn_sat;
  logic [6:0]  period;
  logic        cp_req;
  logic        fdiv_n;
  logic        loss_of_lock_set;
  logic [1:0]  fail_reason;

  mlc_regs registers (
    .clk(clk_logic), .rst_n(rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start(start), .enable(enable), .mode64(mode64), .realign_en(realign_en),
    .band_ovr(band_ovr), .icp_ovr(icp_ovr), .dly_ovr(dly_ovr), .force_ovr(force_ovr),
    .band_value(band_value), .icp_value(icp_value), .dly_value(dly_value),
    .force_value(force_value), .k64(k64), .k50(k50),
    .band_used(band), .icp_used(icp), .dly_used(inj_dly), .force_used(vforce),
    .last_count(last_count), .dn_sat(dn_sat), .state(state), .lock(lock),
    .loss_of_lock_set(loss_of_lock_set), .cal_fail(cal_fail), .fail_reason(fail_reason),
    .period(period), .loss_of_lock(loss_of_lock)
  );

  mlc_sync early_synchroniser (
    .clk(clk_logic), .rst_n(rst_n), .d(early), .q(early_sync)
  );

  mlc_sync in_window_synchroniser (
    .clk(clk_logic), .rst_n(rst_n), .d(in_window), .q(in_window_sync)
  );

  mlc_counter counter (
    .fdiv(fdiv), .rst_n(rst_n), .gate(gate), .count(count)
  );

  mlc_seq sequencer (
    .clk(clk_logic), .rst_n(rst_n),
    .start(start), .enable(enable), .mode64(mode64), .realign_en(realign_en),
    .k_trim(mode64 ? k64 : k50),
    .early_s(early_sync), .in_window_s(in_window_sync), .count(count),
    .gate(gate), .state(state),
    .band(seq_band), .icp(seq_icp), .inj_dly(seq_dly), .vforce(seq_force),
    .cp_req(cp_req), .inj_en(inj_en), .loop_en(loop_en), .bias_en(bias_en),
    .lock(lock), .loss_of_lock_set(loss_of_lock_set), .cal_fail(cal_fail),
    .fail_reason(fail_reason), .last_count(last_count), .dn_sat(dn_sat), .period(period)
  );

  // pump enable between PFD pulses
  // fdiv and clk_logic are unrelated before lock, so cp_req crosses through two flops. cp_en then
  // rises after the reset of the first reference edge that loop_en lets through, with up and dn low.
  assign fdiv_n = ~fdiv;

  mlc_sync cp_en_synchroniser (
    .clk(fdiv_n), .rst_n(rst_n), .d(cp_req), .q(cp_en)
  );

  // overrides
  assign band    = band_ovr  ? band_value  : seq_band;
  assign icp     = icp_ovr   ? icp_value   : seq_icp;
  assign inj_dly = dly_ovr   ? dly_value   : seq_dly;
  assign vforce  = force_ovr ? force_value : seq_force;

  assign tap_on    = mode64;
  assign width_sel = mode64;

endmodule
