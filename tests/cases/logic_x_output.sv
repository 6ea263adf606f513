`timescale 1ps/1ps
module rx_logic (
    input  logic        clk_1g,
    input  logic        rst_n,
    input  logic [15:0] hi_w,
    input  logic [15:0] lo_w,
    input  logic [15:0] err_w,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        clk_500,
    output logic [2:0]  ctle_code,
    output logic [1:0]  quad_i,
    output logic [15:0] therm_i,
    output logic [1:0]  quad_q,
    output logic [15:0] therm_q,
    output logic [31:0] thr_hi,
    output logic [31:0] thr_lo,
    output logic [31:0] thr_err,
    output logic        slicer_en,
    output logic        clk_en,
    output logic [31:0] rx_data,
    output logic        rx_valid,
    output logic        trained,
    output logic        failed
);

  // a known-bad design for the reset test: failed is never driven
  logic [1:0] divider;

  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n)
      divider <= '0;
    else
      divider <= divider + 2'd1;

  assign clk_500 = divider[0];
  assign reg_rdata = '0;
  assign ctle_code = '0;
  assign quad_i = '0;
  assign therm_i = '0;
  assign quad_q = '0;
  assign therm_q = '0;
  assign thr_hi = '0;
  assign thr_lo = '0;
  assign thr_err = '0;
  assign slicer_en = 1'b1;
  assign clk_en = 1'b1;
  assign rx_data = '0;
  assign rx_valid = 1'b0;
  assign trained = 1'b0;

endmodule
