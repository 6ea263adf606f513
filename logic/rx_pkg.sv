`timescale 1ps/1ps
package rx_pkg;

  // cdr loop modes
  localparam logic [1:0] LOOP_HOLD = 2'd0;
  localparam logic [1:0] LOOP_COAST = 2'd1;
  localparam logic [1:0] LOOP_RUN = 2'd2;

  // threshold adaptation modes
  localparam logic [2:0] ADAPT_HOLD = 3'd0;
  localparam logic [2:0] ADAPT_COARSE = 3'd1;
  localparam logic [2:0] ADAPT_OUTER = 3'd2;
  localparam logic [2:0] ADAPT_MIDDLE = 3'd3;
  localparam logic [2:0] ADAPT_OUTER_LOW = 3'd4;
  localparam logic [2:0] ADAPT_MIDDLE_HIGH = 3'd5;
  localparam logic [2:0] ADAPT_TRACK = 3'd6;

  // threshold commands
  localparam logic [2:0] CMD_NONE = 3'd0;
  localparam logic [2:0] CMD_INIT = 3'd1;
  localparam logic [2:0] CMD_STORE_OUTER = 3'd2;
  localparam logic [2:0] CMD_SET_SPLIT = 3'd3;
  localparam logic [2:0] CMD_MEASURE_START = 3'd4;
  localparam logic [2:0] CMD_STORE_OUTER_LOW = 3'd5;
  localparam logic [2:0] CMD_STORE_MIDDLE_HIGH = 3'd6;

  // threshold format
  localparam int THR_FRACTION = 6;
  localparam logic signed [13:0] THR_FULL = 14'sd8128;
  localparam logic [6:0] THR_INIT_DEFAULT = 7'd36;

  // data threshold placement in sixteenths of the way from the middle median to the outer one
  localparam logic [3:0] THR_SPLIT_DEFAULT = 4'd10;

  function automatic logic [1:0] picode_quad(input logic [1:0] quadrant);
    picode_quad = {quadrant[1], quadrant[1] ^ quadrant[0]};
  endfunction

  // thermometer of a code
  function automatic logic [15:0] picode_therm(input logic [4:0] code);
    logic [4:0] lines;
    lines = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int k = 0; k < 16; k++)
      picode_therm[k] = 5'(k) < lines;
  endfunction

  // one step towards a target
  function automatic logic [5:0] picode_step(input logic [5:0] code, input logic [5:0] target);
    logic [5:0] distance;
    distance = target - code;
    if (distance == 6'd0)
      picode_step = code;
    else if (distance[5])
      picode_step = code - 6'd1;
    else
      picode_step = code + 6'd1;
  endfunction

  // next 32 PRBS bits
  function automatic logic [31:0] prbs_next(input logic [31:0] word, input logic long_poly);
    logic [63:0] bits;
    bits = {32'd0, word};
    for (int n = 32; n < 64; n++)
      bits[n] = long_poly ? bits[n - 31] ^ bits[n - 28] : bits[n - 7] ^ bits[n - 6];
    prbs_next = bits[63:32];
  endfunction

  function automatic logic [5:0] count_ones(input logic [31:0] word);
    count_ones = 6'd0;
    for (int n = 0; n < 32; n++)
      count_ones = count_ones + {5'd0, word[n]};
  endfunction

  // vote reciprocal
  function automatic logic [10:0] vote_reciprocal(input logic [5:0] count);
    case (count)
      6'd1: vote_reciprocal = 11'd1024;
      6'd2: vote_reciprocal = 11'd512;
      6'd3: vote_reciprocal = 11'd341;
      6'd4: vote_reciprocal = 11'd256;
      6'd5: vote_reciprocal = 11'd205;
      6'd6: vote_reciprocal = 11'd171;
      6'd7: vote_reciprocal = 11'd146;
      6'd8: vote_reciprocal = 11'd128;
      6'd9: vote_reciprocal = 11'd114;
      6'd10: vote_reciprocal = 11'd102;
      6'd11: vote_reciprocal = 11'd93;
      6'd12: vote_reciprocal = 11'd85;
      6'd13: vote_reciprocal = 11'd79;
      6'd14: vote_reciprocal = 11'd73;
      6'd15: vote_reciprocal = 11'd68;
      6'd16: vote_reciprocal = 11'd64;
      6'd17: vote_reciprocal = 11'd60;
      6'd18: vote_reciprocal = 11'd57;
      6'd19: vote_reciprocal = 11'd54;
      6'd20: vote_reciprocal = 11'd51;
      6'd21: vote_reciprocal = 11'd49;
      6'd22: vote_reciprocal = 11'd47;
      6'd23: vote_reciprocal = 11'd45;
      6'd24: vote_reciprocal = 11'd43;
      6'd25: vote_reciprocal = 11'd41;
      6'd26: vote_reciprocal = 11'd39;
      6'd27: vote_reciprocal = 11'd38;
      6'd28: vote_reciprocal = 11'd37;
      6'd29: vote_reciprocal = 11'd35;
      6'd30: vote_reciprocal = 11'd34;
      6'd31: vote_reciprocal = 11'd33;
      6'd32: vote_reciprocal = 11'd32;
      default: vote_reciprocal = 11'd0;
    endcase
  endfunction

  // a gain times a value by its two highest set bits, as two shifts and an add
  function automatic logic signed [29:0] gain_product(input logic [15:0] gain, input logic signed [11:0] value);
    logic [3:0] first, second;
    logic       has_first, has_second;
    first = '0;
    second = '0;
    has_first = 1'b0;
    has_second = 1'b0;
    for (int b = 0; b < 16; b++)
      if (gain[b]) begin
        second = first;
        has_second = has_first;
        first = 4'(b);
        has_first = 1'b1;
      end
    gain_product = (has_first ? 30'(value) <<< first : 30'sd0) + (has_second ? 30'(value) <<< second : 30'sd0);
  endfunction

  // Adders are written as ripple chains, because the flow maps a plain '+' to a Kogge-Stone adder of
  // about twice the cells. Narrower sums take the low bits, which the unused high bits do not reach.
  function automatic logic [32:0] ripple_sum(input logic [32:0] a, input logic [32:0] b, input logic carry);
    logic c;
    c = carry;
    for (int n = 0; n < 33; n++) begin
      ripple_sum[n] = a[n] ^ b[n] ^ c;
      c = (a[n] & b[n]) | (a[n] & c) | (b[n] & c);
    end
  endfunction

  // split/16 of a distance, rounded down, as three shifted adds
  function automatic logic signed [14:0] split_offset(input logic signed [14:0] distance, input logic [3:0] split);
    logic [18:0] total;
    total = split[3] ? 19'(distance) << 3 : 19'd0;
    total = 19'(ripple_sum(33'(total), split[2] ? 33'(19'(distance) << 2) : 33'd0, 1'b0));
    total = 19'(ripple_sum(33'(total), split[1] ? 33'(19'(distance) << 1) : 33'd0, 1'b0));
    total = 19'(ripple_sum(33'(total), split[0] ? 33'(19'(distance)) : 33'd0, 1'b0));
    split_offset = total[18:4];
  endfunction

  function automatic logic signed [13:0] thr_clamp(input logic signed [15:0] value);
    if (value > 16'(THR_FULL))
      thr_clamp = THR_FULL;
    else if (value < -16'(THR_FULL))
      thr_clamp = -THR_FULL;
    else
      thr_clamp = 14'(value);
  endfunction

  // sign-magnitude DAC code
  function automatic logic [7:0] thr_code(input logic signed [13:0] value);
    logic signed [13:0] steps;
    steps = (value + 14'sd32) >>> THR_FRACTION;
    if (steps < 0)
      thr_code = {1'b1, 7'(-steps)};
    else
      thr_code = {1'b0, steps[6:0]};
  endfunction

endpackage
