`timescale 1ps/1ps
module tb_picode;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic        override_enable = 1'b0;
  logic [5:0]  override_code = '0, skew = '0;
  logic [31:0] class_pos, class_neg, class_mid;
  logic        locked;
  logic [9:0]  phase_fraction;
  logic [5:0]  code_i, code_q, mean_code;
  logic [7:0]  mean_blocks;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;

  rx_cdr dut (.clk, .rst_n, .hi(32'd0), .lo(32'd0), .err(32'd0), .x_pred(32'd0), .w_pred(32'd0),
              .use_replica(1'b0), .vote_phases(4'hf), .loop_mode(2'd0), .freeze(1'b0), .lock_clear(1'b0),
              .kp(7'h67), .ki(7'h42), .kp_acquire(7'h67), .ki_acquire(7'h42), .acquire(1'b0), .integral_clear(1'b0), .override_enable, .override_code, .skew,
              .class_pos, .class_neg, .class_mid, .locked, .phase_fraction, .code_i, .code_q,
              .mean_code, .mean_blocks, .quad_i, .therm_i, .quad_q, .therm_q);

  always #1000 clk = ~clk;

  logic [17:0] table_controls [64];
  logic [63:0] seen = '0;
  logic [5:0]  last_i, last_q;
  logic [15:0] changed;
  int failures = 0, wraps = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      if (failures < 20)
        $display("FAIL %s", what);
    end
  endtask

  function automatic int distance(input logic [5:0] a, input logic [5:0] b);
    logic [5:0] d;
    d = a - b;
    return d[5] ? 64 - int'(d) : int'(d);
  endfunction

  // controls against the table, and never more than one code a cycle on either phase
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      check({quad_i, therm_i} === table_controls[code_i], $sformatf("I controls at code %0d", code_i));
      check({quad_q, therm_q} === table_controls[code_q], $sformatf("Q controls at code %0d", code_q));
      check(distance(code_i, last_i) <= 1, $sformatf("I step %0d to %0d", last_i, code_i));
      check(distance(code_q, last_q) <= 1, $sformatf("Q step %0d to %0d", last_q, code_q));
      // a variable, because Icarus miscounts $countones of an expression
      changed = therm_i ^ table_controls[last_i][15:0];
      check($countones(changed) == int'(code_i != last_i),
            $sformatf("one thermometer line from %0d to %0d", last_i, code_i));
      if ((last_i == 6'd63 && code_i == 6'd0) || (last_i == 6'd0 && code_i == 6'd63))
        wraps++;
      seen[code_i] = 1'b1;
      last_i = code_i;
      last_q = code_q;
    end

  task automatic walk(input int cycles, input int direction);
    repeat (cycles) begin
      @(posedge clk);
      #100 override_code = code_i + 6'(2 * direction);
    end
  endtask

  initial begin
    $readmemh("logic_picode.mem", table_controls);
    #10 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    check(code_i == 6'd0 && code_q == 6'd0 && therm_i == 16'd0 && quad_i == 2'b00, "reset loads code 0");
    last_i = 0;
    last_q = 0;
    @(negedge clk) rst_n = 1'b1;
    override_enable = 1'b1;

    // every code upwards and downwards, across the wrap both ways
    walk(70, 1);
    walk(140, -1);
    check(&seen, "every code visited");

    // a jump across the wrap goes the short way
    override_code = 6'd62;
    repeat (40) @(posedge clk);
    override_code = 6'd1;
    repeat (2) @(posedge clk);
    #100 check(code_i == 6'd0, "62 to 1 passes 0 after two cycles");
    repeat (2) @(posedge clk);
    #100 check(code_i == 6'd1, "62 to 1 in three cycles");
    override_code = 6'd33;
    repeat (32) @(posedge clk);
    #100 check(code_i == 6'd33, "1 to 33 in 32 cycles");

    // Q follows I plus 16 plus the skew trim
    skew = 6'h3d;
    repeat (8) @(posedge clk);
    #100 check(code_q == code_i + 6'd13, $sformatf("Q at I + 16 - 3: %0d, %0d", code_i, code_q));
    skew = 6'd5;
    repeat (12) @(posedge clk);
    #100 check(code_q == code_i + 6'd21, "Q at I + 16 + 5");
    check(wraps >= 4, $sformatf("%0d wraps", wraps));

    // reset loads code 0 at once
    @(negedge clk) rst_n = 1'b0;
    #100 check(code_i == 6'd0 && code_q == 6'd0 && {quad_q, therm_q} == 18'd0, "asynchronous reset to code 0");

    if (failures == 0)
      $display("PASS tb_picode");
    $finish;
  end

endmodule
