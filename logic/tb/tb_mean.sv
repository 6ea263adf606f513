`timescale 1ps/1ps
module tb_mean;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic        override_enable = 1'b0;
  logic [5:0]  override_code = '0;
  logic [31:0] class_pos, class_neg, class_mid;
  logic        locked;
  logic [9:0]  phase_fraction;
  logic [5:0]  code_i, code_q, mean_code;
  logic [7:0]  mean_blocks;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;

  rx_cdr dut (.clk, .rst_n, .hi(32'd0), .lo(32'd0), .err(32'd0), .x_pred(32'd0), .w_pred(32'd0),
              .use_replica(1'b0), .vote_phases(4'hf), .loop_mode(2'd0), .freeze(1'b0), .lock_clear(1'b0),
              .kp(7'h67), .ki(7'h42), .kp_acquire(7'h67), .ki_acquire(7'h42), .acquire(1'b0), .integral_clear(1'b0), .override_enable, .override_code, .skew(6'd0),
              .class_pos, .class_neg, .class_mid, .locked, .phase_fraction, .code_i, .code_q,
              .mean_code, .mean_blocks, .quad_i, .therm_i, .quad_q, .therm_q);

  always #1000 clk = ~clk;

  int failures = 0, blocks = 0, halves = 0, wrapped = 0, sample = 0;
  logic [5:0] history [1000];
  logic [7:0] blocks_last = '0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // the reference: unwrap from the block's first code, round half up
  task automatic check_block();
    int total, unwrapped, rounded;
    logic [5:0] step, expected;
    logic crossed;
    total = 0;
    unwrapped = 0;
    crossed = 1'b0;
    for (int k = 1; k < 1000; k++) begin
      step = history[k] - history[k - 1];
      unwrapped += step[5] ? int'(step) - 64 : int'(step);
      total += unwrapped;
      if (history[k] < 6'd8 && history[k - 1] > 6'd56 || history[k] > 6'd56 && history[k - 1] < 6'd8)
        crossed = 1'b1;
    end
    rounded = total >= -500 ? (total + 500) / 1000 : -((-total - 500 + 999) / 1000);
    expected = history[0] + 6'(rounded);
    check(mean_code == expected, $sformatf("block %0d mean %0d, expected %0d (sum %0d from %0d)",
                                           blocks, mean_code, expected, total, history[0]));
    if ((total % 1000 + 1000) % 1000 == 500)
      halves++;
    if (crossed)
      wrapped++;
    blocks++;
  endtask

  // a block ended at the previous edge when the block count moves; the code now seen is its successor's first
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (mean_blocks != blocks_last && sample == 1000)
        check_block();
      if (mean_blocks != blocks_last)
        sample = 0;
      blocks_last = mean_blocks;
      if (sample < 1000)
        history[sample] = code_i;
      sample++;
    end

  // codes are set after the falling edge, so sample k of a block holds what was set before edge k - 1
  task automatic hold(input logic [5:0] code, input int cycles);
    @(negedge clk) override_code = code;
    repeat (cycles - 1) @(negedge clk);
  endtask

  initial begin
    #10 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    override_enable = 1'b1;

    // exact half, ramp, dither
    wait (mean_blocks == 8'd1);
    hold(6'd63, 499);
    hold(6'd0, 499);
    hold(6'd62, 1);
    for (int k = 0; k < 1100; k++)
      hold(6'd60 + 6'(k / 100), 1);
    for (int k = 0; k < 2000; k++)
      hold(6'd2 + 6'($urandom_range(0, 4)), 1);
    wait (mean_blocks == 8'd6);
    @(posedge clk);
    @(posedge clk);
    check(blocks >= 4, $sformatf("%0d blocks checked", blocks));
    check(halves >= 1, "a block with an exact half");
    check(wrapped >= 2, "blocks across the wrap");
    if (failures == 0)
      $display("PASS tb_mean blocks %0d halves %0d wrapped %0d", blocks, halves, wrapped);
    $finish;
  end

endmodule
