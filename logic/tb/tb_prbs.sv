`timescale 1ps/1ps
module tb_prbs;

  logic        clk = 1'b0, rst_n = 1'bx;
  logic [31:0] x = '0, hi = '0;
  logic        valid = 1'b0, long_poly = 1'b0, error_clear = 1'b0, replica_start = 1'b0;
  logic [31:0] x_pred, w_pred, error_count;
  logic [15:0] invalid_count;
  logic        replica_synced, checker_synced;

  rx_prbs dut (.clk, .rst_n, .x, .hi(hi[15:0]), .invalid(32'd0), .valid, .long_poly, .error_clear, .replica_start,
               .x_pred, .w_pred, .replica_synced, .checker_synced, .error_count, .invalid_count);

  always #1000 clk = ~clk;

  logic [31:0] prbs7 [127];
  logic [31:0] prbs31 [8];
  int failures = 0;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // words are driven after the falling edge and sampled on the rising one
  task automatic send(input logic [31:0] word);
    @(negedge clk);
    x = word;
  endtask

  int position = 0;
  int expected = 0;

  initial begin
    $readmemh("logic_prbs7.mem", prbs7);
    $readmemh("logic_prbs31.mem", prbs31);
    #10 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // generator: loaded with the first PRBS7 word, then free-running for two periods
    send(prbs7[0]);
    replica_start = 1'b1;
    @(negedge clk);
    replica_start = 1'b0;
    for (int k = 1; k <= 254; k++) begin
      check(x_pred === prbs7[k % 127], $sformatf("PRBS7 generator word %0d: %h, expected %h", k, x_pred, prbs7[k % 127]));
      @(negedge clk);
    end
    check(prbs7[1] == 32'h70be5734, "PRBS7 first word after the seed word");

    // precoder replica: w[n] = w[n-1] xor x[n]
    for (int n = 1; n < 32; n++)
      check(w_pred[n] == (w_pred[n - 1] ^ x_pred[n]), $sformatf("precoder bit %0d", n));

    // PRBS31 generator from its first word
    long_poly = 1'b1;
    send(prbs31[0]);
    replica_start = 1'b1;
    @(negedge clk);
    replica_start = 1'b0;
    for (int k = 1; k < 8; k++) begin
      check(x_pred === prbs31[k], $sformatf("PRBS31 generator word %0d: %h, expected %h", k, x_pred, prbs31[k]));
      @(negedge clk);
    end
    check(prbs31[0] == 32'h70000000 && prbs31[1] == 32'h3f000000, "PRBS31 first bits");

    // checker: synchronises on PRBS7, then one count for each flipped bit
    long_poly = 1'b0;
    valid = 1'b1;
    for (int k = 0; k < 40; k++) begin
      send(prbs7[position % 127]);
      position++;
    end
    check(checker_synced === 1'b1, "checker synchronised on PRBS7");
    @(negedge clk) error_clear = 1'b1;
    x = prbs7[position % 127];
    position++;
    @(negedge clk) error_clear = 1'b0;
    x = prbs7[position % 127];
    position++;
    for (int k = 0; k < 300; k++) begin
      logic [31:0] flip;
      flip = '0;
      if (k == 10) flip = 32'h0000_0001;
      if (k == 50) flip = 32'h8000_0000;
      if (k == 51) flip = 32'h0001_0000;
      if (k == 90) flip = 32'h0000_0410;
      if (k == 200) flip = 32'h0700_0000;
      expected += $countones(flip);
      send(prbs7[position % 127] ^ flip);
      position++;
    end
    repeat (2) send(prbs7[position++ % 127]);
    check(checker_synced === 1'b1, "checker still synchronised after single errors");
    check(error_count == 32'(expected), $sformatf("checker counted %0d errors for %0d flipped bits", error_count, expected));

    // a garbled stream loses synchronisation
    for (int k = 0; k < 8; k++)
      send(~prbs7[position++ % 127]);
    check(checker_synced === 1'b0, "checker drops synchronisation on an inverted stream");

    if (failures == 0)
      $display("PASS tb_prbs");
    $finish;
  end

endmodule
