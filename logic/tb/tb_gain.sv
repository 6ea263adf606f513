`timescale 1ps/1ps
module tb_gain;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic [31:0] err = '0, w_pred = '0;
  logic [6:0]  kp = '0, ki = '0;
  logic        freeze = 1'b0;
  logic [1:0]  loop_mode = 2'd0;
  logic [31:0] class_pos, class_neg, class_mid;
  logic        locked;
  logic [9:0]  phase_fraction;
  logic [5:0]  code_i, code_q, mean_code;
  logic [7:0]  mean_blocks;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;

  // every symbol a middle one from the replica, so a cycle has 32 votes and agreement sets its sum
  rx_cdr dut (.clk, .rst_n, .hi(32'd0), .lo(32'd0), .err, .x_pred(32'hFFFFFFFF), .w_pred,
              .use_replica(1'b1), .vote_phases(4'hf), .loop_mode, .freeze, .lock_clear(1'b0),
              .kp, .ki, .kp_acquire(7'h00), .ki_acquire(7'h00), .acquire(1'b0), .integral_clear(1'b0),
              .override_enable(1'b0), .override_code(6'd0), .skew(6'd0),
              .class_pos, .class_neg, .class_mid, .locked, .phase_fraction, .code_i, .code_q,
              .mean_code, .mean_blocks, .quad_i, .therm_i, .quad_q, .therm_q);

  always #1000 clk = ~clk;

  int failures = 0, checks = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures < 10)
        $display("FAIL %s", what);
    end
  endtask

  // a gain in eighths: 2^e, plus 2^(e - d) with the second term, 0 when off
  function automatic longint eighths(input logic [6:0] gain, input int base);
    if (!gain[6])
      return 0;
    return (longint'(8) << (base + int'(gain[2:0]))) + (gain[5] ? (longint'(8) << (base + int'(gain[2:0]))) >> gain[4:3] : 0);
  endfunction

  function automatic longint floor_divide(input longint value, input longint divisor);
    longint quotient;
    quotient = value / divisor;
    if (value % divisor != 0 && value < 0)
      quotient--;
    return quotient;
  endfunction

  // the reference loop: I - round(KI v / 1024), limited, then I / 1024 - round(KP v / 1024), each rounded half up
  longint integral_ref = 0, acc_ref = 0;

  task automatic expect_cycle(input int agree);
    longint v, p, i_step, step;
    v = (2 * agree - 32) * 32;
    p = floor_divide(v * eighths(kp, 0) + 4096, 8192);
    i_step = floor_divide(v * eighths(ki, 8) + 4096, 8192);
    integral_ref = integral_ref - i_step;
    if (integral_ref > 524288) integral_ref = 524288;
    if (integral_ref < -524288) integral_ref = -524288;
    step = floor_divide(integral_ref + 512, 1024) - p;
    acc_ref = (acc_ref + step) & 64'hFFFF;
  endtask

  logic [6:0] gains [8] = '{7'h7F, 7'h67, 7'h45, 7'h42, 7'h6B, 7'h00, 7'h78, 7'h57};
  logic [6:0] integral_gains [8] = '{7'h45, 7'h42, 7'h7D, 7'h00, 7'h40, 7'h6F, 7'h47, 7'h63};

  initial begin
    int agree;
    #10 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    for (int g = 0; g < 8; g++) begin
      kp = gains[g];
      ki = integral_gains[g];
      for (int n = 0; n < 200; n++) begin
        @(negedge clk);
        loop_mode = 2'd2;
        w_pred = $urandom;
        // agreement from 0 to 32 votes, near the ends as often as near the middle
        agree = (n % 3 == 0) ? $urandom_range(0, 32) : (n % 3 == 1 ? $urandom_range(0, 3) : $urandom_range(29, 32));
        err = w_pred;
        for (int k = agree; k < 32; k++)
          err[k] = ~w_pred[k];
        expect_cycle(agree);
        @(posedge clk);
        #1;
        check(longint'(dut.integral) == integral_ref,
              $sformatf("integral %0d, expected %0d (KP %h, KI %h, %0d of 32 agree)", dut.integral, integral_ref, kp, ki, agree));
        check(longint'(dut.acc) == acc_ref,
              $sformatf("accumulator %0d, expected %0d (KP %h, KI %h, %0d of 32 agree)", dut.acc, acc_ref, kp, ki, agree));
      end
    end

    // held while frozen
    freeze = 1'b1;
    repeat (5) begin
      @(negedge clk);
      err = ~w_pred;
      @(posedge clk);
      #1;
      check(longint'(dut.acc) == acc_ref && longint'(dut.integral) == integral_ref, "accumulator or integral moved while frozen");
    end

    if (failures == 0 && checks > 3000)
      $display("PASS tb_gain");
    $finish;
  end

endmodule
