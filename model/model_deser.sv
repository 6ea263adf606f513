`timescale 1ps / 1ps
module model_deser #(
    parameter int LATENCY = 0
) (
    input  logic        clk,
    input  logic [3:0]  hi [4],
    input  logic [3:0]  lo [4],
    input  logic [3:0]  err [4],
    output logic [15:0] hi_w,
    output logic [15:0] lo_w,
    output logic [15:0] err_w
);
  logic [47:0] words [LATENCY + 1];

  // bit 4j + p of a word is phase p's decision in the j-th clock cycle, bit 0 oldest
  function automatic logic [15:0] packed_word(logic [3:0] decisions [4]);
    logic [15:0] word;
    for (int j = 0; j < 4; j++)
      for (int p = 0; p < 4; p++) word[4 * j + p] = decisions[p][j];
    return word;
  endfunction

  always @(negedge clk) begin
    words[0] <= {packed_word(err), packed_word(lo), packed_word(hi)};
    for (int k = 1; k <= LATENCY; k++) words[k] <= words[k - 1];
  end

  assign hi_w = words[LATENCY][15:0];
  assign lo_w = words[LATENCY][31:16];
  assign err_w = words[LATENCY][47:32];

endmodule
