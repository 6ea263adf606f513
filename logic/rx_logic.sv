`timescale 1ps/1ps
module rx_logic (
    input  logic        clk_1g,
    input  logic        rst_n,
    input  logic [15:0] hi_w,
    input  logic [15:0] lo_w,
    input  logic [15:0] err_w,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        clk_500,
    output logic [2:0]  ctle_code,
    output logic [1:0]  quad_i,
    output logic [15:0] therm_i,
    output logic [1:0]  quad_q,
    output logic [15:0] therm_q,
    output logic [31:0] thr_hi,
    output logic [31:0] thr_lo,
    output logic [31:0] thr_err,
    output logic        slicer_en,
    output logic        clk_en,
    output logic [31:0] rx_data,
    output logic        rx_valid,
    output logic        trained,
    output logic        failed
);

  import rx_pkg::*;

  // reset release
  logic [1:0] release_1g, release_500;
  logic       rst_1g_n, rst_500_n;

  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n)
      release_1g <= '0;
    else
      release_1g <= {release_1g[0], 1'b1};

  assign rst_1g_n = release_1g[1];

  // clk_500 stays low through reset and starts on the synchronised release
  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n)
      clk_500 <= 1'b0;
    else
      clk_500 <= ~clk_500;

  always_ff @(posedge clk_500 or negedge rst_n)
    if (!rst_n)
      release_500 <= '0;
    else
      release_500 <= {release_500[0], 1'b1};

  assign rst_500_n = release_500[1];

  // words at 500 MHz; a symbol with hi set and lo clear is invalid, and there x = hi XOR lo is set
  logic [31:0] hi, lo, err, symbols;

  assign symbols = hi ^ lo;

  rx_gearbox u_gearbox (
    .clk_500(clk_500),
    .hi_w(hi_w),
    .lo_w(lo_w),
    .err_w(err_w),
    .hi(hi),
    .lo(lo),
    .err(err)
  );

  // registers
  logic        train, idle_request, long_poly, error_clear;
  logic [6:0]  kp, ki, kp_acquire, ki_acquire;
  logic        acquire, integral_clear;
  logic        ctle_override_enable;
  logic [2:0]  ctle_override_code;
  logic [5:0]  skew;
  logic [15:0] lock_timeout, sync_timeout, centre_timeout, measure_cycles, retrain_timeout;
  logic [15:0] wake_refill_cycles, coarse_cycles;
  logic        phase_override_enable;
  logic [5:0]  phase_override_code;
  logic [6:0]  thr_init;
  logic [5:0]  step_train, step_track;
  logic [7:0]  open_minimum, wake_clock_cycles;
  logic [3:0]  open_margin, thr_split;

  // sequencer
  logic [3:0]  state, cause;
  logic [1:0]  loop_mode;
  logic        use_replica, lock_clear, replica_start, clear, freeze;
  logic [3:0]  vote_phases, measure_phases;
  logic [2:0]  mode_hi, mode_lo, mode_err, mode_measure, command;
  logic [2:0]  seq_ctle_code, best_code;
  logic        final_retrain, best_valid;
  logic [7:0]  closed_codes;
  logic [15:0] close_reasons;
  logic [63:0] openings;

  // loops and checker
  logic [31:0] class_pos, class_neg, class_mid, x_pred, w_pred;
  logic        locked, replica_synced, checker_synced, settled, pinned, placed;
  logic [9:0]  phase_fraction;
  logic [5:0]  code_i, code_q, mean_code;
  logic [7:0]  mean_blocks;
  logic [7:0]  opening;
  logic [31:0] error_count;
  logic [15:0] invalid_count;

  rx_regs u_regs (
    .clk(clk_500),
    .rst_n(rst_500_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .train(train),
    .idle_request(idle_request),
    .long_poly(long_poly),
    .error_clear(error_clear),
    .kp(kp),
    .ki(ki),
    .ctle_override_enable(ctle_override_enable),
    .ctle_override_code(ctle_override_code),
    .skew(skew),
    .lock_timeout(lock_timeout),
    .sync_timeout(sync_timeout),
    .centre_timeout(centre_timeout),
    .measure_cycles(measure_cycles),
    .retrain_timeout(retrain_timeout),
    .wake_refill_cycles(wake_refill_cycles),
    .phase_override_enable(phase_override_enable),
    .phase_override_code(phase_override_code),
    .thr_init(thr_init),
    .step_train(step_train),
    .step_track(step_track),
    .open_minimum(open_minimum),
    .open_margin(open_margin),
    .coarse_cycles(coarse_cycles),
    .wake_clock_cycles(wake_clock_cycles),
    .thr_split(thr_split),
    .state(state),
    .locked(locked),
    .trained(trained),
    .failed(failed),
    .cause(cause),
    .idle(freeze),
    .checker_synced(checker_synced),
    .final_retrain(final_retrain),
    .replica_synced(replica_synced),
    .error_count(error_count),
    .invalid_count(invalid_count),
    .ctle_code(ctle_code),
    .phase_fraction(phase_fraction),
    .code_i(code_i),
    .code_q(code_q),
    .mean_code(mean_code),
    .mean_blocks(mean_blocks),
    .thr_hi(thr_hi),
    .thr_lo(thr_lo),
    .thr_err(thr_err),
    .best_code(best_code),
    .best_valid(best_valid),
    .closed_codes(closed_codes),
    .close_reasons(close_reasons),
    .openings(openings),
    .kp_acquire(kp_acquire),
    .ki_acquire(ki_acquire)
  );

  rx_seq u_seq (
    .clk(clk_500),
    .rst_n(rst_500_n),
    .train(train),
    .idle_request(idle_request),
    .ctle_override_enable(ctle_override_enable),
    .ctle_override_code(ctle_override_code),
    .coarse_cycles(coarse_cycles),
    .lock_timeout(lock_timeout),
    .sync_timeout(sync_timeout),
    .centre_timeout(centre_timeout),
    .measure_cycles(measure_cycles),
    .retrain_timeout(retrain_timeout),
    .wake_clock_cycles(wake_clock_cycles),
    .wake_refill_cycles(wake_refill_cycles),
    .open_minimum(open_minimum),
    .open_margin(open_margin),
    .locked(locked),
    .replica_synced(replica_synced),
    .settled(settled),
    .pinned(pinned),
    .placed(placed),
    .opening(opening),
    .state(state),
    .loop_mode(loop_mode),
    .use_replica(use_replica),
    .vote_phases(vote_phases),
    .lock_clear(lock_clear),
    .replica_start(replica_start),
    .mode_hi(mode_hi),
    .mode_lo(mode_lo),
    .mode_err(mode_err),
    .mode_measure(mode_measure),
    .measure_phases(measure_phases),
    .command(command),
    .clear(clear),
    .freeze(freeze),
    .slicer_en(slicer_en),
    .clk_en(clk_en),
    .ctle_code(seq_ctle_code),
    .trained(trained),
    .failed(failed),
    .final_retrain(final_retrain),
    .cause(cause),
    .best_code(best_code),
    .best_valid(best_valid),
    .closed_codes(closed_codes),
    .close_reasons(close_reasons),
    .openings(openings),
    .acquire(acquire),
    .integral_clear(integral_clear)
  );

  rx_cdr u_cdr (
    .clk(clk_500),
    .rst_n(rst_500_n),
    .hi(hi),
    .lo(lo),
    .err(err),
    .x_pred(x_pred),
    .w_pred(w_pred),
    .use_replica(use_replica),
    .vote_phases(vote_phases),
    .loop_mode(loop_mode),
    .freeze(freeze),
    .lock_clear(lock_clear),
    .kp(kp),
    .ki(ki),
    .kp_acquire(kp_acquire),
    .ki_acquire(ki_acquire),
    .acquire(acquire),
    .integral_clear(integral_clear),
    .override_enable(phase_override_enable),
    .override_code(phase_override_code),
    .skew(skew),
    .class_pos(class_pos),
    .class_neg(class_neg),
    .class_mid(class_mid),
    .locked(locked),
    .phase_fraction(phase_fraction),
    .code_i(code_i),
    .code_q(code_q),
    .mean_code(mean_code),
    .mean_blocks(mean_blocks),
    .quad_i(quad_i),
    .therm_i(therm_i),
    .quad_q(quad_q),
    .therm_q(therm_q)
  );

  // the measuring quantiles take half the training step, which narrows their spread at the end of a
  // window and steadies the sweep's choice between codes of nearly equal opening
  logic [5:0] step_adapt;

  assign step_adapt = mode_measure == ADAPT_HOLD ? step_train : step_train >> 1;

  rx_adapt u_adapt (
    .clk(clk_500),
    .rst_n(rst_500_n),
    .hi(hi),
    .lo(lo),
    .err(err),
    .class_pos(class_pos),
    .class_neg(class_neg),
    .class_mid(class_mid),
    .mode_hi(mode_hi),
    .mode_lo(mode_lo),
    .mode_err(mode_err),
    .mode_measure(mode_measure),
    .measure_phases(measure_phases),
    .command(command),
    .clear(clear),
    .freeze(freeze),
    .thr_init(thr_init),
    .step_train(step_adapt),
    .step_track(step_track),
    .split(thr_split),
    .thr_hi(thr_hi),
    .thr_lo(thr_lo),
    .thr_err(thr_err),
    .settled(settled),
    .pinned(pinned),
    .placed(placed),
    .opening(opening)
  );

  rx_prbs u_prbs (
    .clk(clk_500),
    .rst_n(rst_500_n),
    .x(symbols),
    .hi(hi[15:0]),
    .invalid(hi & symbols),
    .valid(!freeze),
    .long_poly(long_poly),
    .error_clear(error_clear),
    .replica_start(replica_start),
    .x_pred(x_pred),
    .w_pred(w_pred),
    .replica_synced(replica_synced),
    .checker_synced(checker_synced),
    .error_count(error_count),
    .invalid_count(invalid_count)
  );

  // outputs
  always_ff @(posedge clk_500 or negedge rst_500_n)
    if (!rst_500_n) begin
      ctle_code <= '0;
      rx_valid <= 1'b0;
    end else begin
      ctle_code <= ctle_override_enable ? ctle_override_code : seq_ctle_code;
      rx_valid <= !freeze;
    end

  // data needs no reset, since rx_valid is low until known words arrive
  always_ff @(posedge clk_500)
    rx_data <= symbols;

endmodule
