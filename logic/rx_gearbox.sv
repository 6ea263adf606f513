`timescale 1ps/1ps
module rx_gearbox (
    input  logic        clk_1g,
    input  logic        clk_500,
    input  logic        pair_enable,
    input  logic [15:0] hi_w,
    input  logic [15:0] lo_w,
    input  logic [15:0] err_w,
    output logic [31:0] hi,
    output logic [31:0] lo,
    output logic [31:0] err
);

  logic [15:0] hi_first, lo_first, err_first;
  logic [31:0] hi_pair, lo_pair, err_pair;

  // no reset: clk_500 starts after reset, and its domain stays in reset until a known pair has arrived
  always_ff @(posedge clk_1g) begin
    hi_first <= hi_w;
    lo_first <= lo_w;
    err_first <= err_w;
    if (pair_enable) begin
      hi_pair <= {hi_w, hi_first};
      lo_pair <= {lo_w, lo_first};
      err_pair <= {err_w, err_first};
    end
  end

  // the pair is held for a whole clk_500 cycle, so this transfer has half a cycle either side
  always_ff @(posedge clk_500) begin
    hi <= hi_pair;
    lo <= lo_pair;
    err <= err_pair;
  end

endmodule
