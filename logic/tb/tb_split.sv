`timescale 1ps/1ps
module tb_split;

  import rx_pkg::*;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic [31:0] hi = '0, lo = '0, class_pos = '0, class_neg = '0, class_mid = '0;
  logic [2:0]  mode_hi = ADAPT_HOLD, mode_lo = ADAPT_HOLD, command = CMD_NONE;
  logic        freeze = 1'b0;
  logic [6:0]  thr_init = 7'd36;
  logic [3:0]  split = 4'd11;
  logic [31:0] thr_hi, thr_lo, thr_err;
  logic        settled, pinned, placed;
  logic [7:0]  opening;

  rx_adapt dut (.clk, .rst_n, .hi, .lo, .err(32'd0), .class_pos, .class_neg, .class_mid, .mode_hi, .mode_lo,
                .mode_err(3'd0), .mode_measure(3'd0), .measure_phases(4'd0), .command,
                .clear(1'b0), .freeze, .thr_init, .step_train(6'd4), .step_track(6'd1), .split, .thr_hi,
                .thr_lo, .thr_err, .settled, .pinned, .placed, .opening);

  always #1000 clk = ~clk;

  int failures = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int value_of(input int s);
    logic signed [13:0] value;
    value = $signed(dut.value_all[14*s +: 14]);
    return int'(value);
  endfunction

  function automatic int floor16(input int numerator);
    return numerator >= 0 ? numerator / 16 : -((-numerator + 15) / 16);
  endfunction

  task automatic issue(input logic [2:0] next);
    command = next;
    @(negedge clk);
    command = CMD_NONE;
  endtask

  // how many of each phase's 8 symbols lie above the threshold
  function automatic logic [31:0] pattern(input logic [3:0] ones_0, input logic [3:0] ones_1,
                                          input logic [3:0] ones_2, input logic [3:0] ones_3);
    logic [31:0] word;
    logic [3:0]  ones [4];
    ones = '{ones_0, ones_1, ones_2, ones_3};
    word = '0;
    for (int n = 0; n < 32; n++)
      word[n] = 4'(n / 4) < ones[n % 4];
    return word;
  endfunction

  task automatic walk(input logic [2:0] mode, input logic [31:0] upper, input logic [31:0] lower, input int cycles);
    mode_hi = mode;
    mode_lo = mode;
    hi = upper;
    lo = lower;
    repeat (cycles) @(negedge clk);
    mode_hi = ADAPT_HOLD;
    mode_lo = ADAPT_HOLD;
    repeat (13) @(negedge clk);
  endtask

  // split/16 of distances near zero and across the range against integer arithmetic, and halfway at 8/16
  int wrong = 0;

  task automatic offset(input int f, input int d);
    int expected;
    expected = floor16(f * d);
    if (int'(split_offset(15'(d), 4'(f))) != expected) begin
      if (wrong < 4)
        $display("FAIL split %0d of distance %0d gives %0d, not %0d", f, d, split_offset(15'(d), 4'(f)), expected);
      wrong++;
    end
  endtask

  task automatic offsets();
    int unequal, middle, outer, seed;
    unequal = 0;
    for (int f = 0; f < 16; f++) begin
      for (int d = -160; d < 160; d++)
        offset(f, d);
      for (int d = 160; d <= 16256; d += 127) begin
        offset(f, d);
        offset(f, -d);
      end
      offset(f, 16256);
      offset(f, -16256);
    end
    check(wrong == 0, $sformatf("%0d offsets wrong", wrong));
    seed = 7;
    for (int k = 0; k < 2000; k++) begin
      middle = int'($unsigned($random(seed)) % 16257) - 8128;
      outer = int'($unsigned($random(seed)) % 16257) - 8128;
      if (middle + int'(split_offset(15'(outer - middle), 4'd8)) != (outer + middle) >>> 1)
        unequal++;
    end
    check(unequal == 0, $sformatf("8/16 differs from halfway in %0d of 2000 pairs", unequal));
  endtask

  // median searches of different pulls on every data tracker
  task automatic unequal_medians();
    issue(CMD_INIT);
    class_pos = '1;
    class_neg = '1;
    walk(ADAPT_OUTER, pattern(4'd8, 4'd0, 4'd6, 4'd3), pattern(4'd2, 4'd7, 4'd0, 4'd5), 60);
    issue(CMD_STORE_OUTER);
    class_pos = '0;
    class_neg = '0;
    class_mid = '1;
    walk(ADAPT_MIDDLE, pattern(4'd0, 4'd3, 4'd1, 4'd8), pattern(4'd8, 4'd5, 4'd1, 4'd2), 100);
    class_mid = '0;
    for (int s = 0; s < 8; s++)
      for (int r = s + 1; r < 8; r++)
        check(value_of(s) - int'(dut.outer_all[s]) != value_of(r) - int'(dut.outer_all[r]),
              $sformatf("trackers %0d and %0d have equal distances", s, r));
  endtask

  localparam logic [15:0] FRACTIONS = {4'd1, 4'd15, 4'd8, 4'd11};

  int outer [8], middle [8], before_err [4];
  real exact;

  // every data threshold at the split of its own two medians, one tracker a turn
  task automatic place_and_check(input logic [3:0] fraction, input string name);
    int changed;
    for (int s = 0; s < 8; s++) begin
      outer[s] = int'(dut.outer_all[s]);
      middle[s] = value_of(s);
    end
    for (int p = 0; p < 4; p++)
      before_err[p] = value_of(8 + p);
    split = fraction;
    issue(CMD_SET_SPLIT);
    check(!placed, $sformatf("%s: placed right after the command", name));
    changed = 0;
    for (int s = 0; s < 8; s++)
      changed += value_of(s) != middle[s];
    check(changed < 8, $sformatf("%s: all eight placed within one cycle", name));
    repeat (12) @(negedge clk);
    check(placed, $sformatf("%s: placement not done 13 cycles after the command", name));
    for (int s = 0; s < 8; s++) begin
      exact = real'(middle[s]) + real'(fraction) / 16.0 * real'(outer[s] - middle[s]);
      check(value_of(s) == middle[s] + floor16(int'(fraction) * (outer[s] - middle[s])),
            $sformatf("%s: tracker %0d at %0d, medians %0d and %0d", name, s, value_of(s), middle[s], outer[s]));
      check(real'(value_of(s)) > exact - 1.0 && real'(value_of(s)) <= exact,
            $sformatf("%s: tracker %0d at %0d, exact %.3f", name, s, value_of(s), exact));
      check((s < 4 ? thr_hi[8*s +: 8] : thr_lo[8*(s-4) +: 8]) == thr_code(14'(value_of(s))),
            $sformatf("%s: tracker %0d code does not follow its value", name, s));
      if (fraction == 4'd8)
        check(value_of(s) == (outer[s] + middle[s]) >>> 1,
              $sformatf("%s: tracker %0d at %0d, not halfway", name, s, value_of(s)));
    end
    for (int p = 0; p < 4; p++)
      check(value_of(8 + p) == before_err[p], $sformatf("%s: error tracker %0d moved", name, p));
    repeat (24) @(negedge clk);
    for (int s = 0; s < 8; s++)
      check(value_of(s) == middle[s] + floor16(int'(fraction) * (outer[s] - middle[s])),
            $sformatf("%s: tracker %0d moved after its placement", name, s));
  endtask

  initial begin
    offsets();

    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check(placed, "a placement pending after reset");

    // known answers: outer medians at +-60 codes, middle medians at +-10
    thr_init = 7'd60;
    issue(CMD_INIT);
    issue(CMD_STORE_OUTER);
    thr_init = 7'd10;
    issue(CMD_INIT);
    place_and_check(4'd11, "11/16 known");
    check(thr_hi[7:0] == 8'd44 && thr_lo[7:0] == 8'h80 + 8'd44,
          $sformatf("11/16 of 10 to 60 codes gives %0d and %0d, not 44 and -44", signed'(thr_hi[7:0]), thr_lo[7:0]));
    check(value_of(0) == 2840 && value_of(4) == -2840, $sformatf("11/16 known: %0d, %0d", value_of(0), value_of(4)));
    issue(CMD_INIT);
    place_and_check(4'd8, "8/16 known");
    check(value_of(0) == 2240 && value_of(7) == -2240, $sformatf("8/16 known: %0d, %0d", value_of(0), value_of(7)));

    // unequal medians on every tracker at several fractions
    thr_init = 7'd36;
    for (int k = 0; k < 4; k++) begin
      unequal_medians();
      place_and_check(FRACTIONS[4*k +: 4], $sformatf("%0d/16", FRACTIONS[4*k +: 4]));
    end

    // a new command ends a pending placement
    issue(CMD_INIT);
    issue(CMD_SET_SPLIT);
    repeat (3) @(negedge clk);
    issue(CMD_INIT);
    check(placed, "a placement still pending after a later command");
    repeat (24) @(negedge clk);
    check(value_of(0) == 36 * 64 && value_of(4) == -36 * 64, "a cancelled placement moved a threshold");

    // idle holds a pending placement
    issue(CMD_SET_SPLIT);
    freeze = 1'b1;
    repeat (30) @(negedge clk);
    check(!placed, "the placement went on in idle");
    freeze = 1'b0;
    repeat (13) @(negedge clk);
    check(placed, "the placement did not finish after idle");

    if (failures == 0)
      $display("PASS tb_split");
    $finish;
  end

endmodule
