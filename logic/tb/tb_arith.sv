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
        if (gain_bits(gain) != gain) begin
          $display("FAIL gain_bits(%0d)", gain);
          errors++;
        end
        for (int value = -2048; value < 2048; value += (value < -2040 || value > 2040) ? 1 : 5)
          if (gain_product(gain, 12'(value)) != 30'(int'(gain) * value)) begin
            if (errors < 5) $display("FAIL gain_product(%0d, %0d)", gain, value);
            errors++;
          end
      end

    // a third set bit is dropped
    if (gain_bits(16'd200) != 16'd192 || gain_bits(16'hFFFF) != 16'hC000) begin
      $display("FAIL gain_bits keeps more than two bits");
      errors++;
    end

    if (errors == 0)
      $display("PASS tb_arith");
    $finish;
  end

endmodule
