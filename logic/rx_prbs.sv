`timescale 1ps/1ps
module rx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] x,
    input  logic [31:0] hi,
    input  logic [31:0] invalid,
    input  logic        valid,
    input  logic        long_poly,
    input  logic        error_clear,
    input  logic        replica_start,
    output logic [31:0] x_pred,
    output logic [31:0] w_pred,
    output logic        replica_synced,
    output logic        checker_synced,
    output logic [31:0] error_count,
    output logic [15:0] invalid_count
);

  import rx_pkg::*;

  localparam logic [2:0] REPLICA_GOOD_WORDS = 3'd7;
  localparam logic [2:0] CHECKER_GOOD_WORDS = 3'd4;
  localparam logic [2:0] CHECKER_BAD_WORDS = 3'd4;
  localparam logic [5:0] BAD_WORD_ERRORS = 6'd8;

  // training replica
  logic        replica_hunting, w_last;
  logic [2:0]  replica_good;
  logic signed [11:0] polarity, polarity_next;
  logic [31:0] outer_agree, outer_disagree;

  always_comb begin : precoder
    logic running;
    running = w_last;
    for (int n = 0; n < 32; n++) begin
      running = running ^ x_pred[n];
      w_pred[n] = running;
    end
  end

  assign outer_agree = ~x_pred & ~(w_pred ^ hi);
  assign outer_disagree = ~x_pred & (w_pred ^ hi);
  assign polarity_next = polarity + 12'(count_ones(outer_agree)) - 12'(count_ones(outer_disagree));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x_pred <= '0;
      w_last <= 1'b0;
      replica_hunting <= 1'b0;
      replica_synced <= 1'b0;
      replica_good <= '0;
      polarity <= '0;
    end else if (replica_start) begin
      x_pred <= prbs_next(x, long_poly);
      w_last <= 1'b0;
      replica_hunting <= 1'b1;
      replica_synced <= 1'b0;
      replica_good <= '0;
      polarity <= '0;
    end else if (replica_hunting && valid && x != x_pred) begin
      x_pred <= prbs_next(x, long_poly);
      w_last <= w_pred[31];
      replica_good <= '0;
      polarity <= '0;
    end else begin
      x_pred <= prbs_next(x_pred, long_poly);
      w_last <= w_pred[31];
      if (replica_hunting && valid) begin
        polarity <= polarity_next;
        if (replica_good == REPLICA_GOOD_WORDS - 3'd1) begin
          replica_hunting <= 1'b0;
          replica_synced <= 1'b1;
          // polarity from the outer levels
          w_last <= w_pred[31] ^ polarity_next[11];
        end
        replica_good <= replica_good + 3'd1;
      end
    end

  // self-synchronising checker
  logic [31:0] check_pred, check_errors;
  logic [2:0]  check_good, check_bad;
  logic [5:0]  word_errors;
  logic        long_last;

  assign check_errors = x ^ check_pred;
  assign word_errors = count_ones(check_errors);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      check_pred <= '0;
      check_good <= '0;
      check_bad <= '0;
      checker_synced <= 1'b0;
      long_last <= 1'b0;
    end else begin
      long_last <= long_poly;
      if (long_poly != long_last) begin
        checker_synced <= 1'b0;
        check_good <= '0;
        check_pred <= prbs_next(x, long_poly);
      end else if (!checker_synced) begin
        check_pred <= prbs_next(x, long_poly);
        if (valid && x != 32'd0 && check_errors == 32'd0) begin
          check_good <= check_good + 3'd1;
          if (check_good == CHECKER_GOOD_WORDS - 3'd1) begin
            checker_synced <= 1'b1;
            check_bad <= '0;
            check_pred <= prbs_next(check_pred, long_poly);
          end
        end else if (valid)
          check_good <= '0;
      end else begin
        check_pred <= prbs_next(check_pred, long_poly);
        if (valid) begin
          if (word_errors >= BAD_WORD_ERRORS) begin
            check_bad <= check_bad + 3'd1;
            if (check_bad == CHECKER_BAD_WORDS - 3'd1) begin
              checker_synced <= 1'b0;
              check_good <= '0;
            end
          end else
            check_bad <= '0;
        end
      end
    end

  // error counters, saturating
  logic [32:0] error_sum;
  logic [16:0] invalid_sum;

  assign error_sum = {1'b0, error_count} + 33'(word_errors);
  assign invalid_sum = {1'b0, invalid_count} + 17'(count_ones(invalid));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_count <= '0;
      invalid_count <= '0;
    end else if (error_clear) begin
      error_count <= '0;
      invalid_count <= '0;
    end else if (valid) begin
      if (checker_synced)
        error_count <= error_sum[32] ? '1 : error_sum[31:0];
      invalid_count <= invalid_sum[16] ? '1 : invalid_sum[15:0];
    end

endmodule
