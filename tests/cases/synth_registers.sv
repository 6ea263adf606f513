`timescale 1ps/1ps
module rx_narrow (
    input  logic       clk,
    input  logic [3:0] d,
    output logic [3:0] q
);
  always_ff @(posedge clk) q <= d;
endmodule

module rx_wide (
    input  logic       clk,
    input  logic [7:0] d,
    output logic [7:0] q
);
  always_ff @(posedge clk) q <= d;
endmodule

module rx_logic (
    input  logic        clk,
    input  logic [11:0] d,
    output logic [11:0] q
);
  rx_narrow u_narrow (.clk(clk), .d(d[3:0]), .q(q[3:0]));
  rx_wide u_wide (.clk(clk), .d(d[11:4]), .q(q[11:4]));
endmodule
