`timescale 1ps/1ps
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        train,
    output logic        idle_request,
    output logic        long_poly,
    output logic        error_clear,
    output logic [6:0]  kp,
    output logic [6:0]  ki,
    output logic        ctle_override_enable,
    output logic [2:0]  ctle_override_code,
    output logic [5:0]  skew,
    output logic [15:0] lock_timeout,
    output logic [15:0] sync_timeout,
    output logic [15:0] centre_timeout,
    output logic [15:0] measure_cycles,
    output logic [15:0] retrain_timeout,
    output logic [15:0] wake_refill_cycles,
    output logic        phase_override_enable,
    output logic [5:0]  phase_override_code,
    output logic [6:0]  thr_init,
    output logic [5:0]  step_train,
    output logic [5:0]  step_track,
    output logic [7:0]  open_minimum,
    output logic [3:0]  open_margin,
    output logic [15:0] coarse_cycles,
    output logic [7:0]  wake_clock_cycles,
    output logic [3:0]  thr_split,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        trained,
    input  logic        failed,
    input  logic [3:0]  cause,
    input  logic        idle,
    input  logic        checker_synced,
    input  logic        final_retrain,
    input  logic        replica_synced,
    input  logic [31:0] error_count,
    input  logic [15:0] invalid_count,
    input  logic [2:0]  ctle_code,
    input  logic [9:0]  phase_fraction,
    input  logic [5:0]  code_i,
    input  logic [5:0]  code_q,
    input  logic [5:0]  mean_code,
    input  logic [7:0]  mean_blocks,
    input  logic [31:0] thr_hi,
    input  logic [31:0] thr_lo,
    input  logic [31:0] thr_err,
    input  logic [2:0]  best_code,
    input  logic        best_valid,
    input  logic [7:0]  closed_codes,
    input  logic [15:0] close_reasons,
    input  logic [63:0] openings,
    output logic [6:0]  kp_acquire,
    output logic [6:0]  ki_acquire
);

  import rx_pkg::*;

  // a gain is held as {enable, second, offset, shift}; KI's exponent is 8 plus its shift
  function automatic logic [15:0] gain_read(input logic [6:0] gain, input logic high);
    gain_read = {gain[6:5], 8'd0, gain[4:3], high, gain[2:0]};
  endfunction

  // time-outs and lengths are held as exponents of 2
  function automatic logic [15:0] power(input logic [3:0] exponent);
    power = 16'd1 << exponent;
  endfunction

  logic [6:0] gain_written;
  logic [7:0] wake_refill;
  logic [3:0] lock_exponent, sync_exponent, centre_exponent, measure_exponent, retrain_exponent, coarse_exponent;

  assign gain_written = {reg_wdata[15:14], reg_wdata[5:4], reg_wdata[2:0]};
  assign wake_refill_cycles = {8'd0, wake_refill};
  assign lock_timeout = power(lock_exponent);
  assign sync_timeout = power(sync_exponent);
  assign centre_timeout = power(centre_exponent);
  assign measure_cycles = power(measure_exponent);
  assign retrain_timeout = power(retrain_exponent);
  assign coarse_cycles = power(coarse_exponent);

  // write side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train <= 1'b0;
      idle_request <= 1'b0;
      long_poly <= 1'b0;
      error_clear <= 1'b0;
      kp <= 7'h7F;
      ki <= 7'h45;
      kp_acquire <= 7'h67;
      ki_acquire <= 7'h42;
      ctle_override_enable <= 1'b0;
      ctle_override_code <= '0;
      skew <= '0;
      lock_exponent <= 4'd12;
      sync_exponent <= 4'd8;
      centre_exponent <= 4'd11;
      measure_exponent <= 4'd8;
      retrain_exponent <= 4'd14;
      wake_refill <= 8'd8;
      phase_override_enable <= 1'b0;
      phase_override_code <= '0;
      thr_init <= THR_INIT_DEFAULT;
      step_train <= 6'd8;
      step_track <= 6'd1;
      open_minimum <= 8'd4;
      open_margin <= 4'd2;
      coarse_exponent <= 4'd8;
      wake_clock_cycles <= 8'd4;
      thr_split <= THR_SPLIT_DEFAULT;
    end else begin
      train <= 1'b0;
      error_clear <= 1'b0;
      if (reg_we)
        case (reg_addr)
          6'h00: begin
            train <= reg_wdata[0];
            idle_request <= reg_wdata[1];
            long_poly <= reg_wdata[2];
            error_clear <= reg_wdata[3];
          end
          6'h02: kp <= gain_written;
          6'h03: ki <= gain_written;
          6'h06: begin
            ctle_override_enable <= reg_wdata[15];
            ctle_override_code <= reg_wdata[2:0];
          end
          6'h08: skew <= reg_wdata[5:0];
          6'h0A: lock_exponent <= reg_wdata[3:0];
          6'h0B: sync_exponent <= reg_wdata[3:0];
          6'h0C: centre_exponent <= reg_wdata[3:0];
          6'h0D: measure_exponent <= reg_wdata[3:0];
          6'h0E: retrain_exponent <= reg_wdata[3:0];
          6'h0F: wake_refill <= reg_wdata[7:0];
          6'h21: begin
            phase_override_enable <= reg_wdata[15];
            phase_override_code <= reg_wdata[5:0];
          end
          6'h22: thr_init <= reg_wdata[6:0];
          6'h23: begin
            step_train <= reg_wdata[5:0];
            step_track <= reg_wdata[13:8];
          end
          6'h24: begin
            open_minimum <= reg_wdata[7:0];
            open_margin <= reg_wdata[11:8];
          end
          6'h25: coarse_exponent <= reg_wdata[3:0];
          6'h26: wake_clock_cycles <= reg_wdata[7:0];
          6'h2A: kp_acquire <= gain_written;
          6'h2B: ki_acquire <= gain_written;
          6'h2C: thr_split <= reg_wdata[3:0];
          default: ;
        endcase
    end

  // read side, one cycle after the address
  logic [15:0] read_value, error_low, error_high, skew_read, open_01, open_23, open_45, open_67;
  logic [7:0]  hi_read, lo_read, err_read;
  logic [1:0]  slicer_phase;

  assign error_low = error_count[15:0];
  assign error_high = error_count[31:16];
  assign skew_read = {{10{skew[5]}}, skew};
  assign open_01 = openings[15:0];
  assign open_23 = openings[31:16];
  assign open_45 = openings[47:32];
  assign open_67 = openings[63:48];
  assign slicer_phase = reg_addr[1:0];
  assign hi_read = 8'(thr_hi >> {slicer_phase, 3'd0});
  assign lo_read = 8'(thr_lo >> {slicer_phase, 3'd0});
  assign err_read = 8'(thr_err >> {slicer_phase, 3'd0});

  always_comb
    case (reg_addr)
      6'h00: read_value = {12'd0, 1'b0, long_poly, idle_request, 1'b0};
      6'h01: read_value = {replica_synced, final_retrain, checker_synced, idle, cause, 1'b0, failed, trained, locked, state};
      6'h02: read_value = gain_read(kp, 1'b0);
      6'h03: read_value = gain_read(ki, 1'b1);
      6'h04: read_value = error_low;
      6'h05: read_value = error_high;
      6'h06: read_value = {ctle_override_enable, 8'd0, ctle_override_code, 1'b0, ctle_code};
      6'h07: read_value = {code_i, phase_fraction};
      6'h08: read_value = skew_read;
      6'h09: read_value = {mean_blocks, 2'd0, mean_code};
      6'h0A: read_value = {12'd0, lock_exponent};
      6'h0B: read_value = {12'd0, sync_exponent};
      6'h0C: read_value = {12'd0, centre_exponent};
      6'h0D: read_value = {12'd0, measure_exponent};
      6'h0E: read_value = {12'd0, retrain_exponent};
      6'h0F: read_value = {8'd0, wake_refill};
      6'h10, 6'h11, 6'h12, 6'h13: read_value = {8'd0, hi_read};
      6'h14, 6'h15, 6'h16, 6'h17: read_value = {8'd0, lo_read};
      6'h18, 6'h19, 6'h1A, 6'h1B: read_value = {8'd0, err_read};
      6'h1C: read_value = {closed_codes, best_valid, 4'd0, best_code};
      6'h1D: read_value = open_01;
      6'h1E: read_value = open_23;
      6'h1F: read_value = open_45;
      6'h20: read_value = open_67;
      6'h21: read_value = {phase_override_enable, 9'd0, phase_override_code};
      6'h22: read_value = {9'd0, thr_init};
      6'h23: read_value = {2'd0, step_track, 2'd0, step_train};
      6'h24: read_value = {4'd0, open_margin, open_minimum};
      6'h25: read_value = {12'd0, coarse_exponent};
      6'h26: read_value = {8'd0, wake_clock_cycles};
      6'h27: read_value = invalid_count;
      6'h28: read_value = {10'd0, code_q};
      6'h29: read_value = close_reasons;
      6'h2A: read_value = gain_read(kp_acquire, 1'b0);
      6'h2B: read_value = gain_read(ki_acquire, 1'b1);
      6'h2C: read_value = {12'd0, thr_split};
      default: read_value = 16'd0;
    endcase

  // no reset: clk_500 stops in reset and the first edge after it loads a known value
  always_ff @(posedge clk)
    reg_rdata <= read_value;

endmodule
