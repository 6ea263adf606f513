`timescale 1ps/1ps
module rx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] x,
    input  logic [15:0] hi,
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
  logic        replica_hunting, w_last, replica_reload;
  logic [2:0]  replica_good;
  logic signed [7:0] polarity, polarity_next;
  logic [15:0] outer_agree, outer;

  always_comb begin : precoder
    logic running;
    running = w_last;
    for (int n = 0; n < 32; n++) begin
      running = running ^ x_pred[n];
      w_pred[n] = running;
    end
  end

  // The polarity is voted on the outer symbols among the earlier 16 bits of each word, at half the
  // counting of the whole word. Seven words hold at most 112 of them, so the sum fits 8 bits.
  assign outer = ~x_pred[15:0];
  assign outer_agree = outer & ~(w_pred[15:0] ^ hi);
  assign polarity_next = 8'(ripple_sum(ripple_sum(33'($signed(polarity)), {26'd0, count_ones({16'd0, outer_agree}), 1'b0}, 1'b0),
                                ~{27'd0, count_ones({16'd0, outer})}, 1'b1));
  assign replica_reload = replica_start || (replica_hunting && valid && x != x_pred);

  // the replica and its start share one generator; no reset, as replica_start loads them before use
  always_ff @(posedge clk) begin
    x_pred <= prbs_next(replica_reload ? x : x_pred, long_poly);
    if (replica_start)
      w_last <= 1'b0;
    else if (!replica_reload && replica_hunting && valid && replica_good == REPLICA_GOOD_WORDS - 3'd1)
      // polarity from the outer levels
      w_last <= w_pred[31] ^ polarity_next[7];
    else
      w_last <= w_pred[31];
    if (replica_reload)
      polarity <= '0;
    else if (replica_hunting && valid)
      polarity <= polarity_next;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      replica_hunting <= 1'b0;
      replica_synced <= 1'b0;
      replica_good <= '0;
    end else if (replica_start) begin
      replica_hunting <= 1'b1;
      replica_synced <= 1'b0;
      replica_good <= '0;
    end else if (replica_reload)
      replica_good <= '0;
    else if (replica_hunting && valid) begin
      if (replica_good == REPLICA_GOOD_WORDS - 3'd1) begin
        replica_hunting <= 1'b0;
        replica_synced <= 1'b1;
      end
      replica_good <= replica_good + 3'd1;
    end

  // self-synchronising checker
  logic [31:0] check_pred, check_errors;
  logic [2:0]  check_good, check_bad;
  logic [5:0]  word_errors;
  logic        long_last, check_reload;

  assign check_errors = x ^ check_pred;
  assign word_errors = count_ones(check_errors);
  assign check_reload = long_poly != long_last || (!checker_synced && !(valid && x != 32'd0 && check_errors == 32'd0 &&
                                                                      check_good == CHECKER_GOOD_WORDS - 3'd1));

  // the checker's prediction is loaded from the data until it synchronises, so it needs no reset
  always_ff @(posedge clk)
    check_pred <= prbs_next(check_reload ? x : check_pred, long_poly);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      check_good <= '0;
      check_bad <= '0;
      checker_synced <= 1'b0;
      long_last <= 1'b0;
    end else begin
      long_last <= long_poly;
      if (long_poly != long_last) begin
        checker_synced <= 1'b0;
        check_good <= '0;
      end else if (!checker_synced) begin
        if (valid && x != 32'd0 && check_errors == 32'd0) begin
          check_good <= check_good + 3'd1;
          if (check_good == CHECKER_GOOD_WORDS - 3'd1) begin
            checker_synced <= 1'b1;
            check_bad <= '0;
          end
        end else if (valid)
          check_good <= '0;
      end else if (valid) begin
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

  // error counters, saturating
  logic [32:0] error_sum;
  logic [16:0] invalid_sum;

  // a count that does not count adds zero
  // the error count's ripple sum does not fit one 2 ns cycle yet
  assign error_sum = ripple_sum({1'b0, error_count}, {27'd0, valid && checker_synced ? word_errors : 6'd0}, 1'b0);
  assign invalid_sum = 17'(ripple_sum({17'd0, invalid_count}, {27'd0, count_ones(valid ? invalid : 32'd0)}, 1'b0));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_count <= '0;
      invalid_count <= '0;
    end else if (error_clear) begin
      error_count <= '0;
      invalid_count <= '0;
    end else begin
      error_count <= error_sum[32] ? '1 : error_sum[31:0];
      invalid_count <= invalid_sum[16] ? '1 : invalid_sum[15:0];
    end

endmodule
