`timescale 1ps / 1ps
module model_slicer #(
    parameter int INDEX = 0
) (
    input  logic       clk,
    input  logic       valid,
    input  logic       enable,
    input  real        y_mv [4],
    input  logic [7:0] code,
    input  real        extra_offset_mv,
    output logic [3:0] decision,
    output real        threshold_mv,
    output logic       full_scale
);
  import model_support::*;

  localparam int POINTS = 64;

  real codes [POINTS], levels [POINTS];
  int last;
  real offset_mv;

  initial begin
    string path;
    values_t table_codes, table_levels, offsets;
    path = parameter_path();
    table_codes = load(path, "dac_codes");
    table_levels = load(path, "dac_mv");
    offsets = load(path, "offsets_mv");
    if (table_codes.size() < 2 || table_codes.size() > POINTS || table_codes.size() != table_levels.size())
      $fatal(1, "model_slicer: the DAC table needs 2 to %0d codes, each with a level", POINTS);
    if (offsets.size() != 12) $fatal(1, "model_slicer: 12 slicer offsets expected");
    foreach (table_codes[i]) begin
      codes[i] = table_codes[i];
      levels[i] = table_levels[i];
    end
    last = table_codes.size() - 1;
    offset_mv = offsets[INDEX];
    decision = 4'b0;
  end

  // measured table, linear between its codes and along its end segments beyond them
  function automatic real dac_mv(int signed_code);
    int i;
    real x;
    x = real'(signed_code);
    i = 0;
    while (i < last - 1 && x > codes[i + 1]) i++;
    return levels[i] + (x - codes[i]) * (levels[i + 1] - levels[i]) / (codes[i + 1] - codes[i]);
  endfunction

  // the threshold follows the code one cycle late, well inside the logic's loop latency
  always @(posedge clk) begin
    int magnitude;
    magnitude = int'(code[6:0]);
    threshold_mv <= dac_mv(code[7] ? -magnitude : magnitude) + offset_mv + extra_offset_mv;
    full_scale <= (code[6:0] == 7'h7F);
    for (int j = 0; j < 4; j++) decision[j] <= valid && enable && (y_mv[j] > threshold_mv);
  end

endmodule
