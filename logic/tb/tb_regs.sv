`timescale 1ps/1ps
module tb_regs;

  logic        clk_1g = 1'b0, rst_n = 1'bx;
  logic [15:0] hi_w = '0, lo_w = '0, err_w = '0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        clk_500;
  logic [2:0]  ctle_code;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;
  logic [31:0] thr_hi, thr_lo, thr_err, rx_data;
  logic        slicer_en, clk_en, rx_valid, trained, failed;

  rx_logic dut (.*);

  always #500 clk_1g = ~clk_1g;

  // read data is registered, so each address is read one cycle after it is set
  task automatic dump(input string label);
    for (int a = 0; a < 64; a++) begin
      @(negedge clk_500) reg_addr = 6'(a);
      @(negedge clk_500) $display("%s %h %h", label, reg_addr, reg_rdata);
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    repeat (40) @(posedge clk_1g);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_500);
    dump("reset");

    // every writable register but CTRL to all ones
    for (int a = 2; a < 64; a++) begin
      @(negedge clk_500);
      reg_addr = 6'(a);
      reg_wdata = 16'hffff;
      reg_we = 1'b1;
    end
    @(negedge clk_500) reg_we = 1'b0;
    repeat (4) @(posedge clk_500);
    dump("ones");
    $finish;
  end

endmodule
