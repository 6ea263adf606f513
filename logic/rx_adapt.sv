`timescale 1ps/1ps
module rx_adapt (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] hi,
    input  logic [31:0] lo,
    input  logic [31:0] err,
    input  logic [31:0] class_pos,
    input  logic [31:0] class_neg,
    input  logic [31:0] class_mid,
    input  logic [2:0]  mode_hi,
    input  logic [2:0]  mode_lo,
    input  logic [2:0]  mode_err,
    input  logic [2:0]  mode_measure,
    input  logic [3:0]  measure_phases,
    input  logic [2:0]  command,
    input  logic        clear,
    input  logic        freeze,
    input  logic [6:0]  thr_init,
    input  logic [5:0]  step_train,
    input  logic [5:0]  step_track,
    output logic [31:0] thr_hi,
    output logic [31:0] thr_lo,
    output logic [31:0] thr_err,
    output logic        settled,
    output logic        pinned,
    output logic [7:0]  opening
);

  import rx_pkg::*;

  localparam int SLICERS = 12;

  // a value is held 32/64 step above the threshold, so its top 8 bits are the rounded DAC code
  localparam logic signed [13:0] BIASED_FULL = THR_FULL + 14'sd32;
  localparam logic signed [13:0] BIASED_EMPTY = -THR_FULL + 14'sd32;

  // slicer s is hi (s / 4 = 0), lo (1) or err (2) of phase s % 4, and its turn comes once in 12 cycles
  logic [SLICERS-1:0] turn;
  logic [3:0]         cycles, round;
  logic [2:0] pending;
  logic       restart, update, first_turn, second_pass;

  assign restart = clear || command != CMD_NONE;
  assign update = !freeze && !restart;
  assign first_turn = round != 4'd0;

  // turn and rings run through idle, so that they stay aligned without an enable
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      turn <= SLICERS'(1);
    else
      turn <= {turn[SLICERS-2:0], turn[SLICERS-1]};

  // a restart opens a round of 12 turns, in which each slicer's turn carries out the command. A clear
  // without a command keeps a command whose round is under way.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      round <= '0;
      pending <= CMD_NONE;
      second_pass <= 1'b0;
    end else if (restart) begin
      round <= 4'(SLICERS);
      if (command != CMD_NONE) begin
        pending <= command;
        second_pass <= measure_phases[2];
      end else if (!first_turn)
        pending <= CMD_NONE;
    end else if (first_turn)
      round <= round - 4'd1;

  // cycles in the counts, 1 to 12 at a turn with this cycle's included
  always_ff @(posedge clk)
    if (restart || freeze)
      cycles <= 4'd1;
    else if (cycles != 4'(SLICERS))
      cycles <= cycles + 4'd1;

  // rings of fractions, stores and reversal counts, with the slicer whose turn it is at position 0
  logic [5:0]         fraction [SLICERS];
  logic signed [13:0] store [SLICERS];
  logic [4:0]         reversal [SLICERS];
  logic [5:0]         fraction_in;
  logic signed [13:0] store_in, store_ahead;
  logic               store_ahead_write;
  logic [4:0]         reversal_in;

  always_ff @(posedge clk) begin
    for (int k = 0; k < SLICERS - 1; k++) begin
      fraction[k] <= fraction[k + 1];
      store[k] <= store[k + 1];
      reversal[k] <= reversal[k + 1];
    end
    fraction[SLICERS - 1] <= fraction_in;
    store[SLICERS - 1] <= store_in;
    reversal[SLICERS - 1] <= reversal_in;
    if (store_ahead_write)
      store[0] <= store_ahead;
  end

  // measured phase's selected symbols, for the quantile weights
  logic [6:0] selected_count, selected_total;
  logic [7:0] measure_select;
  logic [1:0] measure_phase;

  assign measure_phase = measure_phases[2] ? 2'd2 : 2'd0;

  logic [8*SLICERS-1:0] tally_all, code_all;
  logic [15:0]          measured_select;
  logic [7:0]           code_next;
  logic                 code_write;

  for (genvar s = 0; s < SLICERS; s++) begin : slicer
    localparam int KIND = s / 4;
    localparam int PHASE = s % 4;
    localparam logic [7:0] START = KIND == 0 ? {1'b0, THR_INIT_DEFAULT} : KIND == 1 ? {1'b1, THR_INIT_DEFAULT} : 8'd0;

    logic [7:0] decision, select, positive, negative, middle, count, tally, code_inverted;
    logic [2:0] mode_own;

    for (genvar n = 0; n < 8; n++) begin : symbol
      assign decision[n] = KIND == 0 ? hi[4*n + PHASE] : KIND == 1 ? lo[4*n + PHASE] : err[4*n + PHASE];
      assign positive[n] = class_pos[4*n + PHASE];
      assign negative[n] = class_neg[4*n + PHASE];
      assign middle[n] = class_mid[4*n + PHASE];
    end

    if (KIND == 0) begin : kind_hi
      assign mode_own = mode_hi;
    end else if (KIND == 1) begin : kind_lo
      assign mode_own = mode_lo;
    end else begin : kind_err
      assign mode_own = measure_phases[PHASE] ? mode_measure : mode_err;
    end

    // symbols of the class at this phase
    logic take_all, take_outer, take_middle;

    assign take_all = mode_own == ADAPT_COARSE;
    assign take_outer = mode_own == ADAPT_OUTER || KIND == 2 && mode_own == ADAPT_OUTER_LOW;
    assign take_middle = mode_own == ADAPT_MIDDLE || KIND == 2 && (mode_own == ADAPT_MIDDLE_HIGH || mode_own == ADAPT_TRACK);
    assign select = {8{take_all}} | {8{take_outer}} & (KIND == 1 ? negative : positive) | {8{take_middle}} & middle;

    // twice the symbols above plus those not selected, so that above minus below is the count less 8 a cycle
    assign tally = tally_sum(count, select & decision, ~select);

    // the count needs no reset, because the slicer's turn in hold clears it within 12 cycles
    always_ff @(posedge clk)
      count <= restart || freeze || turn[s] ? 8'd0 : tally;

    // the code is held inverted, so that the inverting outputs of the reset flip-flops drive the DAC
    // without an inverter
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        code_inverted <= ~START;
      else if (turn[s] && code_write)
        code_inverted <= ~code_next;

    assign tally_all[8*s +: 8] = tally;
    assign code_all[8*s +: 8] = ~code_inverted;
    if (KIND == 2 && PHASE % 2 == 0) begin : measured
      assign measured_select[4*PHASE +: 8] = select;
    end
  end

  assign thr_hi = code_all[31:0];
  assign thr_lo = code_all[63:32];
  assign thr_err = code_all[95:64];

  assign measure_select = measure_phases[2] ? measured_select[15:8] : measured_select[7:0];
  assign selected_total = 7'(sum16({9'd0, selected_count}, {12'd0, ones(measure_select)}, 1'b0));

  always_ff @(posedge clk)
    selected_count <= restart || freeze || turn[8 + 32'(measure_phase)] ? 7'd0 : selected_total;

  // the slicer whose turn it is
  logic [7:0]  tally, code;
  logic [2:0]  mode;
  logic [1:0]  kind, phase;

  assign kind = {|turn[11:8], |turn[7:4]};
  assign phase = {turn[2] | turn[3] | turn[6] | turn[7] | turn[10] | turn[11], turn[1] | turn[3] | turn[5] | turn[7] | turn[9] | turn[11]};

  always_comb begin
    tally = '0;
    code = '0;
    for (int k = 0; k < SLICERS; k++) begin
      tally = tally | tally_all[8*k +: 8] & {8{turn[k]}};
      code = code | code_all[8*k +: 8] & {8{turn[k]}};
    end
  end

  always_comb
    case (kind)
      2'd0: mode = mode_hi;
      2'd1: mode = mode_lo;
      default: mode = measure_phases[phase] ? mode_measure : mode_err;
    endcase

  // above minus below is the tally less 8 a cycle, and the weights add a multiple of the cycles or of the
  // measured phase's selected symbols
  logic signed [8:0]  difference;
  logic [9:0]         extra, sevenfold;
  logic               extra_negative;
  logic [1:0]         shift;
  logic signed [11:0] weighted;
  logic [5:0]         unit, step_quarter;

  assign step_quarter = step_train[5:2] == 4'd0 ? 6'd1 : {2'd0, step_train[5:2]};
  assign difference = {6'(sum16({11'd0, tally[7:3]}, ~{12'd0, cycles}, 1'b1)), tally[2:0]};
  assign sevenfold = 10'(sum16({6'd0, selected_total, 3'd0}, ~{9'd0, selected_total}, 1'b1));

  always_comb begin
    unit = step_train;
    shift = 2'd0;
    extra = '0;
    extra_negative = 1'b0;
    case (mode)
      ADAPT_COARSE: begin
        unit = step_quarter;
        if (kind != 2'd2) begin
          shift = 2'd1;
          extra = {3'd0, cycles, 3'd0};
          extra_negative = kind == 2'd1;
        end
      end
      ADAPT_OUTER_LOW, ADAPT_MIDDLE_HIGH: begin
        unit = step_quarter;
        shift = 2'd3;
        extra = sevenfold;
        extra_negative = mode == ADAPT_OUTER_LOW;
      end
      ADAPT_TRACK: unit = step_track;
      ADAPT_OUTER, ADAPT_MIDDLE: ;
      default: unit = 6'd0;
    endcase
    weighted = 12'(sum16(16'($signed(difference) <<< shift), {6'd0, extra} ^ {16{extra_negative}}, extra_negative));
  end

  // the step by the two highest set bits of the unit, as two shifts and an add
  logic [2:0] first, second;
  logic       has_first, has_second;

  always_comb begin
    first = '0;
    second = '0;
    has_first = 1'b0;
    has_second = 1'b0;
    for (int b = 0; b < 6; b++)
      if (unit[b]) begin
        second = first;
        has_second = has_first;
        first = 3'(b);
        has_first = 1'b1;
      end
  end

  // command of this turn
  logic is_data, is_target, do_init, do_outer, do_half, do_middle, do_start, do_low, do_high;

  assign is_data = kind != 2'd2;
  assign is_target = kind == 2'd2 && phase == {second_pass, 1'b0};
  assign do_init = first_turn && pending == CMD_INIT;
  assign do_outer = first_turn && pending == CMD_STORE_OUTER && is_data;
  assign do_half = first_turn && pending == CMD_SET_HALF && is_data;
  assign do_middle = first_turn && pending == CMD_SET_HALF && kind == 2'd2 && !phase[0];
  assign do_start = first_turn && pending == CMD_MEASURE_START && is_target;
  assign do_low = first_turn && pending == CMD_STORE_OUTER_LOW && is_target;
  assign do_high = first_turn && pending == CMD_STORE_MIDDLE_HIGH && is_target;

  // value, sum and limit
  logic signed [13:0] value, value_next, start_value, limited;
  logic signed [15:0] delta, augend, addend, total, halved;
  logic               stepped, set, high, low;

  assign value = {code[7] ? 8'(sum16(16'(~{1'b0, code[6:0]}), 16'd0, 1'b1)) : {1'b0, code[6:0]}, fraction[0]};
  assign delta = sum16(has_first ? 16'(weighted) << first : 16'd0, has_second ? 16'(weighted) << second : 16'd0, 1'b0);
  assign set = do_init || do_half || do_start || do_low || do_high;
  assign stepped = update && mode != ADAPT_HOLD && !set;

  always_comb begin
    augend = 16'(do_start ? store[0] : value);
    addend = do_start ? 16'(store[4]) : do_half ? 16'(store[0]) : delta;
    total = sum16(augend, addend, 1'b0);
    halved = do_half ? total >>> 1 : total;
    high = !negative(halved, ~16'(BIASED_FULL), 1'b0);
    low = negative(halved, ~16'(BIASED_EMPTY), 1'b1);
    limited = high ? BIASED_FULL : low ? BIASED_EMPTY : 14'(halved);
  end

  assign start_value = kind == 2'd0 ? {1'b0, thr_init, 6'd32} :
                       kind == 2'd1 ? {8'(sum16(16'(~{1'b0, thr_init}), 16'd0, 1'b1)), 6'd32} : 14'sd32;

  always_comb
    if (do_init)
      value_next = start_value;
    else if (do_low || do_high)
      value_next = store[0];
    else if (do_half || do_start || stepped)
      value_next = limited;
    else
      value_next = value;

  assign code_write = set || stepped;
  assign code_next = {value_next[13], value_next[13] ? 7'(sum16(16'(~value_next[12:6]), 16'd0, 1'b1)) : value_next[12:6]};
  assign fraction_in = value_next[5:0];

  // stores: outer median, then spacing to the middle median for the data slicers, middle median for
  // the error slicers, and the lower quantile in the next slicer's place
  logic signed [14:0] gap;

  assign gap = 15'(sum16(16'(do_half ? store[0] : store[1]), ~16'(value), 1'b1));

  always_comb
    if (do_outer)
      store_in = value;
    else if (do_half)
      store_in = 14'(gap);
    else if (do_middle)
      store_in = value;
    else
      store_in = store[0];

  assign store_ahead_write = do_low;
  assign store_ahead = value;

  // a median search counts the reversals of its step direction, from zero at the first turn after a restart
  logic [3:0] reversals, reversals_next;
  logic       last_up, last_up_next, settled_own;
  logic [3:0] settled_turns;

  assign reversals = first_turn ? 4'd0 : reversal[0][3:0];
  assign last_up = reversal[0][4];

  always_comb begin
    reversals_next = reversals;
    last_up_next = last_up;
    if (stepped && delta != 16'sd0) begin
      last_up_next = !delta[15];
      if (last_up_next != last_up && reversals != 4'd15)
        reversals_next = reversals + 4'd1;
    end
  end

  assign reversal_in = {last_up_next, reversals_next};
  assign settled_own = !(mode == ADAPT_OUTER || mode == ADAPT_MIDDLE) || reversals_next >= 4'd12;

  // settled once 12 turns in a row found their slicer settled
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settled_turns <= '0;
    else if (restart || !settled_own)
      settled_turns <= '0;
    else if (settled_turns != 4'(SLICERS))
      settled_turns <= settled_turns + 4'd1;

  assign settled = settled_turns == 4'(SLICERS);

  // full scale
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pinned <= 1'b0;
    else if (clear)
      pinned <= 1'b0;
    else if (stepped && mode != ADAPT_TRACK && (limited == BIASED_FULL || limited == BIASED_EMPTY))
      pinned <= 1'b1;

  // opening of the upper sub-eye, the smaller of the two measured phases
  logic signed [14:0] steps_wide;
  logic [7:0]         steps;

  assign steps_wide = 15'(sum16(16'(gap), 16'd32, 1'b0)) >>> THR_FRACTION;
  assign steps = steps_wide[14] ? 8'd0 : steps_wide[13:8] != 6'd0 ? 8'd255 : steps_wide[7:0];

  always_ff @(posedge clk)
    if (do_high && (!second_pass || negative({8'd0, steps}, ~{8'd0, opening}, 1'b1)))
      opening <= steps;

  // ripple-carry sum, which takes about half the cells of the flow's parallel-prefix adder
  function automatic logic [15:0] sum16(input logic [15:0] a, input logic [15:0] b, input logic carry_in);
    logic carry;
    carry = carry_in;
    for (int i = 0; i < 16; i++) begin
      sum16[i] = a[i] ^ b[i] ^ carry;
      carry = a[i] & b[i] | a[i] & carry | b[i] & carry;
    end
  endfunction

  // sign of a ripple-carry sum
  function automatic logic negative(input logic [15:0] a, input logic [15:0] b, input logic carry_in);
    logic carry;
    carry = carry_in;
    negative = 1'b0;
    for (int i = 0; i < 16; i++) begin
      negative = a[i] ^ b[i] ^ carry;
      carry = a[i] & b[i] | a[i] & carry | b[i] & carry;
    end
  endfunction

  function automatic logic [1:0] full(input logic a, input logic b, input logic c);
    full = {a & b | a & c | b & c, a ^ b ^ c};
  endfunction

  // count plus twice the ones of x plus the ones of y, as a carry-save tree
  function automatic logic [7:0] tally_sum(input logic [7:0] count, input logic [7:0] x, input logic [7:0] y);
    logic [1:0] a, b, c, d, e, f, g, h, i, j, k, l, m, n, o, p, q;
    a = full(y[0], y[1], y[2]);
    b = full(y[3], y[4], y[5]);
    c = full(y[6], y[7], count[0]);
    d = full(a[0], b[0], c[0]);
    e = full(x[0], x[1], x[2]);
    f = full(x[3], x[4], x[5]);
    g = full(x[6], x[7], count[1]);
    h = full(a[1], b[1], c[1]);
    i = full(e[0], f[0], g[0]);
    j = full(i[0], h[0], d[1]);
    k = full(e[1], f[1], g[1]);
    l = full(h[1], i[1], j[1]);
    m = full(k[0], l[0], count[2]);
    n = full(k[1], l[1], m[1]);
    o = full(n[0], count[3], 1'b0);
    p = full(n[1], o[1], count[4]);
    q = full(p[1], count[5], 1'b0);
    tally_sum = {count[7] ^ (count[6] & q[1]), count[6] ^ q[1], q[0], p[0], o[0], m[0], j[0], d[0]};
  endfunction

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [1:0] a, b, c, d, e, f, g;
    a = full(bits[0], bits[1], bits[2]);
    b = full(bits[3], bits[4], bits[5]);
    c = full(bits[6], bits[7], 1'b0);
    d = full(a[0], b[0], c[0]);
    e = full(a[1], b[1], c[1]);
    f = full(e[0], d[1], 1'b0);
    g = full(e[1], f[1], 1'b0);
    ones = {g[1], g[0], f[0], d[0]};
  endfunction

endmodule
