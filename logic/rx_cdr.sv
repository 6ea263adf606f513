`timescale 1ps/1ps
module rx_cdr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] hi,
    input  logic [31:0] lo,
    input  logic [31:0] err,
    input  logic [31:0] x_pred,
    input  logic [31:0] w_pred,
    input  logic        use_replica,
    input  logic [3:0]  vote_phases,
    input  logic [1:0]  loop_mode,
    input  logic        freeze,
    input  logic        lock_clear,
    input  logic [15:0] kp,
    input  logic [15:0] ki,
    input  logic [15:0] kp_acquire,
    input  logic [15:0] ki_acquire,
    input  logic        acquire,
    input  logic        integral_clear,
    input  logic        override_enable,
    input  logic [5:0]  override_code,
    input  logic [5:0]  skew,
    output logic [31:0] class_pos,
    output logic [31:0] class_neg,
    output logic [31:0] class_mid,
    output logic        locked,
    output logic [9:0]  phase_fraction,
    output logic [5:0]  code_i,
    output logic [5:0]  code_q,
    output logic [5:0]  mean_code,
    output logic [7:0]  mean_blocks,
    output logic [1:0]  quad_i,
    output logic [15:0] therm_i,
    output logic [1:0]  quad_q,
    output logic [15:0] therm_q
);

  import rx_pkg::*;

  localparam logic signed [21:0] INTEGRAL_LIMIT = 22'sd524288;

  // class and w[n]
  logic        w_last;
  logic [31:0] w_slicer, w_symbol;

  always_comb begin : chain
    logic running;
    running = w_last;
    for (int n = 0; n < 32; n++) begin
      running = (hi[n] == lo[n]) ? hi[n] : ~running;
      w_slicer[n] = running;
    end
  end

  always_comb begin
    if (use_replica) begin
      class_pos = ~x_pred & w_pred;
      class_neg = ~x_pred & ~w_pred;
      class_mid = x_pred;
      w_symbol = w_pred;
    end else begin
      class_pos = hi & lo;
      class_neg = ~hi & ~lo;
      class_mid = ~hi & lo;
      w_symbol = w_slicer;
    end
  end

  // phase detector: a middle sample is (h0 - h1) w[n], so agreement means late
  logic [31:0] voting, agreeing;
  logic [5:0]  vote_count;
  logic signed [6:0] vote_sum;

  assign voting = class_mid & {8{vote_phases}};
  assign agreeing = voting & ~(err ^ w_symbol);
  assign vote_count = count_ones(voting);
  assign vote_sum = 7'($signed({1'b0, count_ones(agreeing), 1'b0}) - $signed({2'b0, vote_count}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      w_last <= 1'b0;
    else
      w_last <= w_slicer[31];

  // normalised vote
  logic [5:0]  vote_divisor;
  logic signed [18:0] norm_product;
  logic signed [11:0] norm;

  // while phases measure, the sum is divided by the mean count of the voting phases (4 each), not by
  // the cycle's own count, because weighting sparse cycles up biased the lock point on the weaker codes
  assign vote_divisor = &vote_phases ? vote_count : count_ones({28'd0, vote_phases}) << 2;

  always_comb begin
    norm_product = 19'(vote_sum) * 19'($signed({1'b0, vote_reciprocal(vote_divisor)}));
    if (norm_product > 19'sd1024)
      norm = 12'sd1024;
    else if (norm_product < -19'sd1024)
      norm = -12'sd1024;
    else
      norm = 12'(norm_product);
  end

  // loop filter and accumulator
  localparam logic signed [21:0] STEP_LIMIT = 22'sd1023;

  logic [15:0] acc, acc_next;
  logic signed [21:0] integral, integral_next;
  logic signed [29:0] proportional_product, integral_product;
  logic signed [19:0] proportional_step, integral_step;
  logic signed [21:0] integral_sum, step_sum;
  logic signed [10:0] step_limited;
  logic [5:0]  target;

  always_comb begin
    proportional_product = gain_product(acquire ? kp_acquire : kp, norm);
    integral_product = gain_product(acquire ? ki_acquire : ki, norm);
    proportional_step = 20'((proportional_product + 30'sd512) >>> 10);
    integral_step = 20'((integral_product + 30'sd512) >>> 10);

    integral_sum = integral - 22'(integral_step);
    if (integral_sum > INTEGRAL_LIMIT)
      integral_next = INTEGRAL_LIMIT;
    else if (integral_sum < -INTEGRAL_LIMIT)
      integral_next = -INTEGRAL_LIMIT;
    else
      integral_next = integral_sum;

    if (loop_mode == LOOP_RUN)
      step_sum = ((integral_next + 22'sd512) >>> 10) - 22'(proportional_step);
    else
      step_sum = (integral + 22'sd512) >>> 10;
    if (step_sum > STEP_LIMIT)
      step_limited = 11'sd1023;
    else if (step_sum < -STEP_LIMIT)
      step_limited = -11'sd1023;
    else
      step_limited = 11'(step_sum);

    // the I code is the accumulator's integer part, so a step under one code keeps the one-step rule
    target = picode_step(acc[15:10], override_code);
    if (freeze)
      acc_next = acc;
    else if (override_enable)
      acc_next = {target, target == acc[15:10] ? acc[9:0] : 10'd0};
    else if (loop_mode == LOOP_HOLD)
      acc_next = acc;
    else
      acc_next = acc + 16'(step_limited);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      integral <= '0;
    end else begin
      acc <= acc_next;
      if (integral_clear)
        integral <= '0;
      else if (!freeze && !override_enable && loop_mode == LOOP_RUN)
        integral <= integral_next;
    end

  assign phase_fraction = acc[9:0];
  assign code_i = acc[15:10];

  // interpolator controls, registered with the accumulator
  logic [5:0] code_q_next;

  assign code_q_next = picode_step(code_q, acc_next[15:10] + 6'd16 + skew);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_q <= '0;
      quad_i <= 2'b00;
      therm_i <= '0;
      quad_q <= 2'b00;
      therm_q <= '0;
    end else if (!freeze) begin
      code_q <= code_q_next;
      quad_i <= picode_quad(acc_next[15:14]);
      therm_i <= picode_therm(acc_next[14:10]);
      quad_q <= picode_quad(code_q_next[5:4]);
      therm_q <= picode_therm(code_q_next[4:0]);
    end

  // lock detector
  logic [7:0]  window_count;
  logic signed [15:0] window_sum, window_sum_next;
  logic [14:0] window_votes, window_votes_next;
  logic [15:0] window_magnitude;
  logic        window_good, window_good_last;

  assign window_sum_next = window_sum + 16'(vote_sum);
  assign window_votes_next = window_votes + 15'(vote_count);
  assign window_magnitude = window_sum_next < 0 ? -window_sum_next : window_sum_next;
  assign window_good = {window_magnitude, 3'd0} <= {4'd0, window_votes_next} && window_votes_next >= 15'd256;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      window_sum <= '0;
      window_votes <= '0;
      window_good_last <= 1'b0;
      locked <= 1'b0;
    end else if (lock_clear) begin
      window_count <= '0;
      window_sum <= '0;
      window_votes <= '0;
      window_good_last <= 1'b0;
      locked <= 1'b0;
    end else if (!freeze && loop_mode == LOOP_RUN) begin
      window_count <= window_count + 8'd1;
      if (window_count == 8'd255) begin
        window_sum <= '0;
        window_votes <= '0;
        window_good_last <= window_good;
        locked <= window_good && window_good_last;
      end else begin
        window_sum <= window_sum_next;
        window_votes <= window_votes_next;
      end
    end

  // mean code of 1000 cycles
  logic [9:0]  block_count;
  logic [5:0]  block_reference, code_last;
  logic signed [10:0] unwrapped, unwrapped_next;
  logic signed [10:0] quotient, quotient_next;
  logic signed [11:0] remainder, remainder_sum, remainder_next;

  always_comb begin
    unwrapped_next = unwrapped + 11'($signed(code_i - code_last));
    remainder_sum = remainder + 12'(unwrapped_next);
    quotient_next = quotient;
    remainder_next = remainder_sum;
    if (remainder_sum >= 12'sd1000) begin
      remainder_next = remainder_sum - 12'sd1000;
      quotient_next = quotient + 11'sd1;
    end else if (remainder_sum < 12'sd0) begin
      remainder_next = remainder_sum + 12'sd1000;
      quotient_next = quotient - 11'sd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block_count <= '0;
      block_reference <= '0;
      code_last <= '0;
      unwrapped <= '0;
      quotient <= '0;
      remainder <= '0;
      mean_code <= '0;
      mean_blocks <= '0;
    end else begin
      code_last <= code_i;
      if (block_count == 10'd0) begin
        block_reference <= code_i;
        unwrapped <= '0;
        quotient <= '0;
        remainder <= 12'sd500;
        block_count <= 10'd1;
      end else begin
        unwrapped <= unwrapped_next;
        quotient <= quotient_next;
        remainder <= remainder_next;
        if (block_count == 10'd999) begin
          mean_code <= block_reference + quotient_next[5:0];
          mean_blocks <= mean_blocks + 8'd1;
          block_count <= 10'd0;
        end else
          block_count <= block_count + 10'd1;
      end
    end

endmodule
