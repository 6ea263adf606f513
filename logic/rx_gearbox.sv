`timescale 1ps/1ps
module rx_gearbox (
    input  logic        clk_500,
    input  logic [15:0] hi_w,
    input  logic [15:0] lo_w,
    input  logic [15:0] err_w,
    output logic [31:0] hi,
    output logic [31:0] lo,
    output logic [31:0] err
);

  logic [15:0] hi_first, lo_first, err_first;
  logic [15:0] hi_second, lo_second, err_second;

  // The words change after clk_1g falls, and both edges of clk_500 follow rising edges of clk_1g,
  // so each edge captures a word with half a clk_1g cycle either side. The earlier word of a pair is
  // taken as clk_500 rises and the later one as it falls, and the pair moves on at the next rising
  // edge. No reset: clk_500 starts after reset, and its domain stays in reset until a known pair
  // has arrived.
  always_ff @(posedge clk_500) begin
    hi_first <= hi_w;
    lo_first <= lo_w;
    err_first <= err_w;
    hi <= {hi_second, hi_first};
    lo <= {lo_second, lo_first};
    err <= {err_second, err_first};
  end

  always_ff @(negedge clk_500) begin
    hi_second <= hi_w;
    lo_second <= lo_w;
    err_second <= err_w;
  end

endmodule
