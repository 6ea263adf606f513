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
    input  logic [6:0]  kp,
    input  logic [6:0]  ki,
    input  logic [6:0]  kp_acquire,
    input  logic [6:0]  ki_acquire,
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

  // the loop's chain of ripple sums does not fit one 2 ns cycle yet
  function automatic logic [23:0] sum(input logic [23:0] a, input logic [23:0] b, input logic carry);
    sum = 24'(ripple_sum(33'(a), 33'(b), carry));
  endfunction

  // one bit of a ripple sum
  function automatic logic sum_bit(input logic [23:0] a, input logic [23:0] b, input logic carry, input int index);
    logic c;
    c = carry;
    sum_bit = 1'b0;
    for (int n = 0; n < 24; n++) begin
      if (n == index)
        sum_bit = a[n] ^ b[n] ^ c;
      c = (a[n] & b[n]) | (a[n] & c) | (b[n] & c);
    end
  endfunction

  // A gain {enable, second, offset, shift} times a value, times 8. The gain is 2^shift, plus
  // 2^(shift - offset) with the second term, so the value is added to itself shifted by the offset
  // and the sum shifted once.
  function automatic logic [22:0] gain_product(input logic [6:0] gain, input logic signed [11:0] value);
    logic [23:0] first, second;
    logic [15:0] total;
    first = gain[6] ? 24'(value) << 3 : 24'd0;
    second = gain[6] && gain[5] ? 24'(value) << (3 - gain[4:3]) : 24'd0;
    total = 16'(sum(first, second, 1'b0));
    gain_product = 23'($signed(total)) << gain[2:0];
  endfunction

  // one step towards a target
  function automatic logic [5:0] step_towards(input logic [5:0] code, input logic [5:0] target);
    logic [5:0] distance;
    distance = 6'(sum(24'(target), ~24'(code), 1'b1));
    if (distance == 6'd0)
      step_towards = code;
    else
      step_towards = 6'(sum(24'(code), distance[5] ? 24'hFFFFFF : 24'd0, !distance[5]));
  endfunction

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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      w_last <= 1'b0;
    else
      w_last <= w_slicer[31];

  // phase detector: a middle sample is (h0 - h1) w[n], so agreement means late
  logic [31:0] voting, agreeing;
  logic [5:0]  vote_count, agree_count;
  logic signed [6:0] vote_sum;

  assign voting = class_mid & {8{vote_phases}};
  assign agreeing = voting & ~(err ^ w_symbol);
  assign vote_count = count_ones(voting);
  assign agree_count = count_ones(agreeing);
  assign vote_sum = 7'(sum({17'd0, agree_count, 1'b0}, ~{18'd0, vote_count}, 1'b1));

  // normalised vote
  logic [5:0]  vote_divisor, vote_magnitude;
  logic [10:0] reciprocal;
  logic [11:0] magnitude_product;
  logic [10:0] norm_magnitude;
  logic signed [11:0] norm;

  // while phases measure, the sum is divided by the mean count of the voting phases (4 each), not by
  // the cycle's own count, because weighting sparse cycles up biased the lock point on the weaker codes
  assign vote_divisor = &vote_phases ? vote_count : count_ones({28'd0, vote_phases}) << 2;
  assign reciprocal = vote_reciprocal(vote_divisor);
  assign vote_magnitude = 6'(sum(vote_sum[6] ? ~24'(vote_sum) : 24'(vote_sum), 24'd0, vote_sum[6]));

  // The product stays within 12 bits: a full word of 32 votes divides by 32, and while phases
  // measure at most 8 votes a phase meet a divisor of 4 a phase, so it never exceeds 2048.
  always_comb begin
    logic [23:0] partial;
    partial = vote_magnitude[5] ? 24'(reciprocal) << 5 : 24'd0;
    for (int i = 0; i < 5; i++)
      partial = sum(partial, vote_magnitude[i] ? 24'(reciprocal) << i : 24'd0, 1'b0);
    magnitude_product = partial[11:0];
    norm_magnitude = magnitude_product > 12'd1024 ? 11'd1024 : magnitude_product[10:0];
    norm = 12'(sum(vote_sum[6] ? ~24'(norm_magnitude) : 24'(norm_magnitude), 24'd0, vote_sum[6]));
  end

  // loop filter and accumulator
  localparam logic signed [20:0] INTEGRAL_LIMIT = 21'sd524288;

  logic [15:0] acc, acc_next;
  logic signed [20:0] integral, integral_next;
  logic signed [11:0] norm_live;
  logic [15:0] acc_step;
  logic [10:0] proportional_product;
  logic [18:0] integral_product;
  logic [23:0] integral_sum;
  logic [11:0] step;
  logic [15:0] acc_sum;
  logic [5:0]  override_distance;

  // KP's shift is 0 to 7, so KP is at most 256/1024 code, the proportional step stays within a
  // quarter code and the sum of both paths within 768/1024 code, inside the one-step limit. KI's
  // shift is its exponent less 8, so its product comes in units of 2^-23 code.
  // Outside a running update both products are zero, so the integral word keeps its value and a
  // coasting accumulator moves by the integral word alone.
  assign norm_live = loop_mode == LOOP_RUN && !freeze && !override_enable ? norm : 12'sd0;
  assign proportional_product = 11'(gain_product(acquire ? kp_acquire : kp, norm_live) >> 12);
  assign integral_product = 19'(gain_product(acquire ? ki_acquire : ki, norm_live) >> 4);

  always_comb begin
    // I - round(KI v / 1024), the rounding bit entering as the carry of the subtraction
    integral_sum = sum(24'(integral), ~24'($signed(integral_product[18:1])), ~integral_product[0]);
    if (!integral_sum[23] && integral_sum[22:0] > 23'd524288)
      integral_next = INTEGRAL_LIMIT;
    else if (integral_sum[23] && integral_sum[22:0] < 23'h780000)
      integral_next = -INTEGRAL_LIMIT;
    else
      integral_next = 21'(integral_sum);

    // I / 1024 - round(KP v / 1024); the rounding bit of I enters with the accumulator's carry
    step = 12'(sum(24'($signed(integral_next[20:10])), ~24'($signed(proportional_product[10:1])), ~proportional_product[0]));

    // The I code is the accumulator's integer part, so a step under one code keeps the one-step
    // rule. The override walks by one code a cycle through the same adder and drops the fraction.
    override_distance = 6'(sum(24'(override_code), ~24'(acc[15:10]), 1'b1));
    if (freeze || (override_enable ? override_distance == 6'd0 : loop_mode == LOOP_HOLD))
      acc_step = 16'd0;
    else if (override_enable)
      acc_step = override_distance[5] ? 16'hFC00 : 16'h0400;
    else
      acc_step = 16'($signed(step));
    acc_sum = 16'(sum(24'(acc), 24'(acc_step), !freeze && !override_enable && loop_mode != LOOP_HOLD && integral_next[9]));
    acc_next = !freeze && override_enable && override_distance != 6'd0 ? {acc_sum[15:10], 10'd0} : acc_sum;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      integral <= '0;
    end else begin
      acc <= acc_next;
      integral <= integral_clear ? 21'sd0 : integral_next;
    end

  assign phase_fraction = acc[9:0];
  assign code_i = acc[15:10];

  // interpolator controls, registered with the accumulator
  logic [5:0] code_q_next;

  // the controls follow the codes every cycle; in idle both codes hold
  assign code_q_next = freeze ? code_q : step_towards(code_q, 6'(sum(24'(acc_next[15:10]), {18'd0, skew[5] ^ skew[4], ~skew[4], skew[3:0]}, 1'b0)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_q <= '0;
      quad_i <= 2'b00;
      therm_i <= '0;
      quad_q <= 2'b00;
      therm_q <= '0;
    end else begin
      code_q <= code_q_next;
      quad_i <= picode_quad(acc_next[15:14]);
      therm_i <= picode_therm(acc_next[14:10]);
      quad_q <= picode_quad(code_q_next[5:4]);
      therm_q <= picode_therm(code_q_next[4:0]);
    end

  // lock detector
  logic [7:0]  window_count;
  logic signed [14:0] window_sum, window_sum_next;
  logic [13:0] window_votes, window_votes_next;
  logic [17:0] window_scaled, window_test;
  logic        window_good, window_good_last, window_counting;

  // a window of 256 cycles holds at most 8192 votes
  // The sums start from zero in a window's first cycle, so they need no reset or clear, and they
  // add nothing while the window waits.
  assign window_counting = !freeze && loop_mode == LOOP_RUN;
  assign window_sum_next = 15'(sum(window_count == 8'd0 ? 24'd0 : 24'(window_sum), window_counting ? 24'(vote_sum) : 24'd0, 1'b0));
  assign window_votes_next = 14'(sum(window_count == 8'd0 ? 24'd0 : 24'(window_votes), window_counting ? 24'(vote_count) : 24'd0,
                                     1'b0));
  assign window_scaled = {window_sum_next, 3'd0};
  assign window_test = window_sum_next[14] ? window_scaled : ~window_scaled;
  assign window_good = !sum_bit(24'(window_votes_next), 24'(window_test), !window_sum_next[14], 17) && window_votes_next[13:8] != 6'd0;

  always_ff @(posedge clk) begin
    window_sum <= window_sum_next;
    window_votes <= window_votes_next;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      window_good_last <= 1'b0;
      locked <= 1'b0;
    end else if (lock_clear) begin
      window_count <= '0;
      window_good_last <= 1'b0;
      locked <= 1'b0;
    end else begin
      window_count <= 8'(sum(24'(window_count), 24'd0, window_counting));
      if (window_counting && window_count == 8'd255) begin
        window_good_last <= window_good;
        locked <= window_good && window_good_last;
      end
    end

  // Mean code of 1000 cycles. The sum of the unwrapped codes is taken as the sum of each step
  // weighted by the cycles left in the block, which the block counter holds while it counts down,
  // and is divided by 1000 with a running quotient and remainder. The quotient starts at the
  // block's first code and is kept modulo 64.
  logic [9:0]  block_count;
  logic [1:0]  code_last;
  logic [5:0]  quotient, quotient_next;
  logic [9:0]  remainder, remainder_next;
  logic [11:0] remainder_sum;
  logic [9:0]  remainder_wrapped;
  logic        moved, moved_up, carried;

  assign moved = code_i[0] ^ code_last[0];
  assign moved_up = (code_i[1] ^ code_last[1]) == code_last[0];

  always_comb begin
    remainder_sum = 12'(sum(24'(remainder), moved_up ? 24'(block_count) : ~24'(block_count), !moved_up));
    carried = moved_up ? remainder_sum >= 12'd1000 : remainder_sum[11];
    remainder_wrapped = 10'(sum(24'(remainder_sum), moved_up ? 24'hFFFC18 : 24'd1000, 1'b0));
    remainder_next = remainder;
    quotient_next = quotient;
    if (moved) begin
      remainder_next = carried ? remainder_wrapped : remainder_sum[9:0];
      if (carried)
        quotient_next = 6'(sum(24'(quotient), moved_up ? 24'd0 : 24'hFFFFFF, moved_up));
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block_count <= '0;
      code_last <= '0;
      quotient <= '0;
      remainder <= '0;
      mean_code <= '0;
      mean_blocks <= '0;
    end else begin
      code_last <= code_i[1:0];
      if (block_count == 10'd0) begin
        quotient <= code_i;
        remainder <= 10'd500;
        block_count <= 10'd999;
      end else begin
        quotient <= quotient_next;
        remainder <= remainder_next;
        block_count <= 10'(sum(24'(block_count), 24'hFFFFFF, 1'b0));
        if (block_count == 10'd1) begin
          mean_code <= quotient_next;
          mean_blocks <= 8'(sum(24'(mean_blocks), 24'd0, 1'b1));
        end
      end
    end

endmodule
