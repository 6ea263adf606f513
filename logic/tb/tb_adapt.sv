`timescale 1ps/1ps
module tb_adapt;

  import rx_pkg::*;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic [31:0] err = '0, class_pos = '0, class_mid = '0;
  logic [2:0]  mode_err = ADAPT_HOLD, mode_measure = ADAPT_HOLD, command = CMD_NONE;
  logic [3:0]  measure_phases = '0;
  logic [31:0] thr_hi, thr_lo, thr_err;
  logic        settled, pinned, placed;
  logic [7:0]  opening;

  rx_adapt dut (.clk, .rst_n, .hi(32'd0), .lo(32'd0), .err, .class_pos, .class_neg(32'd0), .class_mid,
                .mode_hi(3'd0), .mode_lo(3'd0), .mode_err, .mode_measure, .measure_phases,
                .command, .clear(1'b0), .freeze(1'b0), .thr_init(7'd36), .step_train(6'd4),
                .step_track(6'd1), .split(4'd11), .thr_hi, .thr_lo, .thr_err, .settled, .pinned, .placed,
                .opening);

  always #1000 clk = ~clk;

  int failures = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int code_of(input int phase);
    logic [7:0] code;
    code = thr_err[8*phase +: 8];
    return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
  endfunction

  task automatic issue(input logic [2:0] next);
    command = next;
    @(negedge clk);
    command = CMD_NONE;
    @(negedge clk);
  endtask

  // the 1/16 quantile of +D, then the 15/16 quantile of the middle level
  task automatic measure(input int outer_cycles, input int middle_cycles, output int outer, output int middle,
                         input int phase);
    issue(CMD_MEASURE_START);
    mode_measure = ADAPT_OUTER_LOW;
    class_pos = '1;
    class_mid = '0;
    err = '1;
    repeat (outer_cycles) @(negedge clk);
    outer = code_of(phase);
    issue(CMD_STORE_OUTER_LOW);
    mode_measure = ADAPT_MIDDLE_HIGH;
    class_pos = '0;
    class_mid = '1;
    err = '0;
    repeat (middle_cycles) @(negedge clk);
    middle = code_of(phase);
    issue(CMD_STORE_MIDDLE_HIGH);
  endtask

  int outer0, middle0, outer2, middle2;

  initial begin
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    issue(CMD_INIT);
    issue(CMD_STORE_OUTER);
    issue(CMD_SET_SPLIT);

    // phase 0 measures while phase 2 votes, then the other way round
    mode_err = ADAPT_MIDDLE;
    measure_phases = 4'b0001;
    measure(120, 120, outer0, middle0, 0);
    check(code_of(0) >= -2 && code_of(0) <= 2,
          $sformatf("phase 0 error slicer at code %0d after its pass, not back at 0", code_of(0)));

    measure_phases = 4'b0100;
    measure(240, 120, outer2, middle2, 2);
    check(code_of(2) >= -2 && code_of(2) <= 2,
          $sformatf("phase 2 error slicer at code %0d after its pass, not back at 0", code_of(2)));
    check(code_of(0) < middle0 - 10, $sformatf("phase 0 voted at code %0d during the second pass", code_of(0)));

    // each opening from its own stored quantiles, whatever phase 0 did since
    mode_err = ADAPT_HOLD;
    mode_measure = ADAPT_HOLD;
    measure_phases = 4'b0001;
    @(negedge clk);
    check(int'(opening) >= outer0 - middle0 - 1 && int'(opening) <= outer0 - middle0 + 1,
          $sformatf("phase 0 opening %0d, quantiles at codes %0d and %0d", opening, outer0, middle0));
    measure_phases = 4'b0100;
    @(negedge clk);
    check(int'(opening) >= outer2 - middle2 - 1 && int'(opening) <= outer2 - middle2 + 1,
          $sformatf("phase 2 opening %0d, quantiles at codes %0d and %0d", opening, outer2, middle2));
    check(outer2 - middle2 > outer0 - middle0 + 8, "the second pass should open wider than the first");
    measure_phases = 4'b0101;
    @(negedge clk);
    check(int'(opening) <= outer0 - middle0 + 1, $sformatf("opening %0d over both phases, not the smaller", opening));

    if (failures == 0)
      $display("PASS tb_adapt");
    $finish;
  end

endmodule
