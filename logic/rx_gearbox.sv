`timescale 1ps/1ps
module rx_gearbox (
    input  logic        clk_1g,
    input  logic        clk_500,
    input  logic        rst_1g_n,
    input  logic        rst_500_n,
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

  // capture and pairing
  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) begin
      hi_first <= '0;
      lo_first <= '0;
      err_first <= '0;
      hi_pair <= '0;
      lo_pair <= '0;
      err_pair <= '0;
    end else begin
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
  always_ff @(posedge clk_500 or negedge rst_500_n)
    if (!rst_500_n) begin
      hi <= '0;
      lo <= '0;
      err <= '0;
    end else begin
      hi <= hi_pair;
      lo <= lo_pair;
      err <= err_pair;
    end

endmodule
