`timescale 1ps/1ps
module tb_reset;

  logic        clk_1g = 1'b0;
  logic        rst_n = 1'bx;
  logic [15:0] hi_w = 'x, lo_w = 'x, err_w = 'x;
  logic [5:0]  reg_addr = 'x;
  logic [15:0] reg_wdata = 'x;
  logic        reg_we = 1'bx;
  logic [15:0] reg_rdata;
  logic        clk_500;
  logic [2:0]  ctle_code;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;
  logic [31:0] thr_hi, thr_lo, thr_err, rx_data;
  logic        slicer_en, clk_en, rx_valid, trained, failed;

  rx_logic dut (.*);

  always #500 clk_1g = ~clk_1g;

  // known words from the first falling edge in reset
  logic drive_known = 1'b0;
  int seed = 7;
  always @(negedge clk_1g)
    if (drive_known) begin
      hi_w <= 16'($random(seed));
      lo_w <= 16'($random(seed));
      err_w <= 16'($random(seed));
    end

  localparam int PORTS = 16;
  logic [PORTS-1:0] unknown = '0;
  string names [PORTS] = '{"reg_rdata", "clk_500", "ctle_code", "quad_i", "therm_i", "quad_q", "therm_q",
                           "thr_hi", "thr_lo", "thr_err", "slicer_en", "clk_en", "rx_data", "rx_valid",
                           "trained", "failed"};

  task automatic check_outputs();
    logic [PORTS-1:0] now;
    now = {$isunknown(failed), $isunknown(trained), $isunknown(rx_valid), $isunknown(rx_data),
           $isunknown(clk_en), $isunknown(slicer_en), $isunknown(thr_err), $isunknown(thr_lo),
           $isunknown(thr_hi), $isunknown(therm_q), $isunknown(quad_q), $isunknown(therm_i),
           $isunknown(quad_i), $isunknown(ctle_code), $isunknown(clk_500), $isunknown(reg_rdata)};
    unknown = unknown | now;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_500);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_500);
    reg_we = 1'b0;
  endtask

  // every register address read back, every output sampled on each cycle
  task automatic sweep_registers();
    for (int a = 0; a < 64; a++) begin
      @(negedge clk_500);
      reg_addr = 6'(a);
      check_outputs();
    end
  endtask

  int clk_500_edges = 0;
  always @(posedge clk_500) clk_500_edges++;

  initial begin
    repeat (10) @(posedge clk_1g);

    // reset for 20 cycles of clk_500, inputs unknown at first
    rst_n = 1'b0;
    repeat (4) @(posedge clk_1g);
    drive_known = 1'b1;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    repeat (36) @(posedge clk_1g);
    #300 rst_n = 1'b1;

    repeat (40) @(posedge clk_1g);
    if (clk_500_edges < 10) begin
      $display("note: clk_500 does not run after reset");
      $display("unknown_outputs %0d", PORTS);
      $finish;
    end
    sweep_registers();

    // training on random words, then idle and wake
    write_register(6'h00, 16'h0001);
    repeat (800) begin
      @(negedge clk_500);
      check_outputs();
    end
    write_register(6'h00, 16'h0002);
    repeat (50) begin
      @(negedge clk_500);
      check_outputs();
    end
    write_register(6'h00, 16'h0000);
    repeat (50) begin
      @(negedge clk_500);
      check_outputs();
    end
    sweep_registers();

    for (int k = 0; k < PORTS; k++)
      if (unknown[k])
        $display("note: unknown output %s", names[k]);
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
