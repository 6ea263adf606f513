`timescale 1ps/1ps
module tb_arith;

  import rx_pkg::*;

  int errors = 0;

  initial begin
    // gains of one or two set bits, normalised votes from end to end
    for (int first = -1; first < 16; first++)
      for (int second = -1; second < first; second++) begin
        logic [15:0] gain;
        gain = (first < 0 ? 16'd0 : 16'd1 << first) | (second < 0 ? 16'd0 : 16'd1 << second);
        for (int value = -2048; value < 2048; value += (value < -2040 || value > 2040) ? 1 : 5)
          if (gain_product(gain, 12'(value)) != 30'(int'(gain) * value)) begin
            if (errors < 5) $display("FAIL gain_product(%0d, %0d)", gain, value);
            errors++;
          end
      end

    // lower set bits are left out
    for (int value = -2048; value < 2048; value += 17)
      if (gain_product(16'd200, 12'(value)) != 30'(192 * value) ||
          gain_product(16'hFFFF, 12'(value)) != 30'(49152 * value)) begin
        if (errors < 5) $display("FAIL gain_product keeps a third bit at %0d", value);
        errors++;
      end

    if (errors == 0)
      $display("PASS tb_arith");
    $finish;
  end

endmodule
