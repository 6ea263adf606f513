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
    input  logic [3:0]  split,
    output logic [31:0] thr_hi,
    output logic [31:0] thr_lo,
    output logic [31:0] thr_err,
    output logic        settled,
    output logic        pinned,
    output logic        placed,
    output logic [7:0]  opening
);

  import rx_pkg::*;

  localparam int SLICERS = 12;

  // only the error slicers of these phases store quantiles
  localparam logic [3:0] MEASURED = 4'b0101;

  // slicer s is hi (s / 4 = 0), lo (1) or err (2) of phase s % 4, and its turn comes once in 12 cycles
  logic [3:0]  turn;
  logic        restart, update;

  assign restart = clear || command != CMD_NONE;
  assign update = !freeze && !restart;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      turn <= '0;
    else if (!freeze)
      turn <= turn == 4'(SLICERS - 1) ? 4'd0 : turn + 4'd1;

  logic [7*SLICERS-1:0]  above_all, below_all;
  logic [3*SLICERS-1:0]  mode_all;
  logic [14*SLICERS-1:0] value_all;
  logic [4*SLICERS-1:0]  reversals_all;
  logic [SLICERS-1:0]    last_up_all;
  logic [SLICERS-1:0]    settled_each, pending_all;
  logic signed [13:0]    outer_all [SLICERS], middle_all [SLICERS];
  logic [8*SLICERS-1:0]  code_all;

  // shared update
  logic [6:0]  above, below;
  logic [2:0]  mode;
  logic [1:0]  kind;
  logic [5:0]  unit, step_quarter;
  logic signed [11:0] weighted;
  logic signed [15:0] delta, sum;
  logic signed [13:0] value, value_next;
  logic [3:0]  reversals, reversals_next;
  logic        last_up, last_up_next;
  logic signed [13:0] outer;
  logic signed [14:0] distance;
  logic        placing;

  assign step_quarter = (step_train >> 2) == 6'd0 ? 6'd1 : step_train >> 2;
  assign kind = turn[3:2];

  // the slicer whose turn it is
  always_comb begin
    above = '0;
    below = '0;
    mode = ADAPT_HOLD;
    value = '0;
    reversals = '0;
    last_up = 1'b0;
    outer = '0;
    placing = 1'b0;
    for (int k = 0; k < SLICERS; k++)
      if (turn == 4'(k)) begin
        above = above_all[7*k +: 7];
        below = below_all[7*k +: 7];
        mode = mode_all[3*k +: 3];
        value = $signed(value_all[14*k +: 14]);
        reversals = reversals_all[4*k +: 4];
        last_up = last_up_all[k];
        placing = pending_all[k];
      end
    for (int k = 0; k < 8; k++)
      if (turn == 4'(k))
        outer = outer_all[k];
  end

  // weights of the mode
  always_comb begin
    logic signed [11:0] up1, down1;
    up1 = 12'(above);
    down1 = 12'(below);
    unit = step_train;
    case (mode)
      ADAPT_COARSE: begin
        unit = step_quarter;
        if (kind == 2'd0)
          weighted = (up1 <<< 1) + up1 - down1;
        else if (kind == 2'd1)
          weighted = up1 - (down1 <<< 1) - down1;
        else
          weighted = up1 - down1;
      end
      ADAPT_OUTER, ADAPT_MIDDLE: weighted = up1 - down1;
      ADAPT_OUTER_LOW: begin
        unit = step_quarter;
        weighted = up1 - (down1 <<< 4) + down1;
      end
      ADAPT_MIDDLE_HIGH: begin
        unit = step_quarter;
        weighted = (up1 <<< 4) - up1 - down1;
      end
      ADAPT_TRACK: begin
        unit = step_track;
        weighted = up1 - down1;
      end
      default: begin
        unit = 6'd0;
        weighted = '0;
      end
    endcase
  end

  // a pending placement steps by split/16 of the way from the middle median to the outer one
  assign distance = 15'(ripple_sum(33'(outer), ~33'(value), 1'b1));

  // step by the two highest set bits of the unit, then the full-scale limit
  always_comb begin
    delta = placing ? 16'(split_offset(distance, split)) : 16'(gain_product({10'd0, unit}, weighted));
    sum = 16'(value) + delta;
    value_next = thr_clamp(sum);
  end

  // a median search counts the reversals of its step direction
  always_comb begin
    reversals_next = reversals;
    last_up_next = last_up;
    if (delta != 16'sd0 && !placing) begin
      last_up_next = delta > 16'sd0;
      if (last_up_next != last_up && reversals != 4'd15)
        reversals_next = reversals + 4'd1;
    end
  end

  for (genvar s = 0; s < SLICERS; s++) begin : slicer
    localparam int KIND = s / 4;
    localparam int PHASE = s % 4;
    localparam logic signed [13:0] START = KIND == 0 ? 14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) :
                                           KIND == 1 ? -14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) : 14'sd0;

    logic [31:0] decision, select;
    logic [2:0]  mode_own;
    logic [6:0]  above_count, below_count, above_total, below_total;
    logic signed [13:0] value_own, init_value;
    logic [3:0]  reversals_own;
    logic        last_up_own, turn_own;

    assign decision = KIND == 0 ? hi : KIND == 1 ? lo : err;
    assign turn_own = turn == 4'(s) && update;

    if (KIND == 0) begin : kind_hi
      assign mode_own = mode_hi;
    end else if (KIND == 1) begin : kind_lo
      assign mode_own = mode_lo;
    end else begin : kind_err
      assign mode_own = measure_phases[PHASE] ? mode_measure : mode_err;
    end

    // symbols of the class at this phase
    always_comb begin
      case (mode_own)
        ADAPT_COARSE: select = '1;
        ADAPT_OUTER: select = KIND == 1 ? class_neg : class_pos;
        ADAPT_OUTER_LOW: select = class_pos;
        ADAPT_MIDDLE, ADAPT_MIDDLE_HIGH, ADAPT_TRACK: select = class_mid;
        default: select = '0;
      endcase
      select = select & {8{4'(1 << PHASE)}};
    end

    // counts since the last turn, this cycle's included
    assign above_total = above_count + 7'(count_ones(select & decision));
    assign below_total = below_count + 7'(count_ones(select & ~decision));

    // the counts need no reset, because every slicer's turn in hold clears its own within 12 cycles
    always_ff @(posedge clk) begin
      above_count <= restart || freeze || turn == 4'(s) ? 7'd0 : above_total;
      below_count <= restart || freeze || turn == 4'(s) ? 7'd0 : below_total;
    end

    assign above_all[7*s +: 7] = above_total;
    assign below_all[7*s +: 7] = below_total;
    assign mode_all[3*s +: 3] = mode_own;
    assign value_all[14*s +: 14] = value_own;

    assign init_value = KIND == 0 ? 14'($signed({1'b0, thr_init, 6'd0})) :
                        KIND == 1 ? -14'($signed({1'b0, thr_init, 6'd0})) : 14'sd0;

    // threshold and its code
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        value_own <= START;
      else if (turn_own)
        value_own <= value_next;
      else
        case (command)
          CMD_INIT: value_own <= init_value;
          CMD_MEASURE_START:
            if (KIND == 2 && MEASURED[PHASE] && measure_phases[PHASE])
              value_own <= thr_clamp(16'(middle_all[s]) + 16'(outer_all[PHASE]) - 16'(middle_all[PHASE]));
          CMD_STORE_OUTER_LOW, CMD_STORE_MIDDLE_HIGH:
            if (KIND == 2 && MEASURED[PHASE] && measure_phases[PHASE])
              value_own <= middle_all[s];
          default: ;
        endcase

    assign code_all[8*s +: 8] = thr_code(value_own);

    // placement, one data tracker at each of its turns after the command
    if (KIND != 2) begin : placement
      logic pending;

      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
          pending <= 1'b0;
        else if (command != CMD_NONE)
          pending <= command == CMD_SET_SPLIT;
        else if (turn_own)
          pending <= 1'b0;

      assign pending_all[s] = pending;
    end else begin : no_placement
      assign pending_all[s] = 1'b0;
    end

    // settling, cleared on entry to every state
    always_ff @(posedge clk)
      if (clear)
        reversals_own <= '0;
      else if (turn_own) begin
        reversals_own <= reversals_next;
        last_up_own <= last_up_next;
      end

    assign reversals_all[4*s +: 4] = reversals_own;
    assign last_up_all[s] = last_up_own;
    assign settled_each[s] = !(mode_own == ADAPT_OUTER || mode_own == ADAPT_MIDDLE) || reversals_own >= 4'd12;

    // stored medians and quantiles
    if (KIND != 2 || MEASURED[PHASE]) begin : stored_outer
      always_ff @(posedge clk)
        if (KIND != 2 && command == CMD_STORE_OUTER ||
                 KIND == 2 && command == CMD_STORE_OUTER_LOW && measure_phases[PHASE])
          outer_all[s] <= value_own;
    end else begin : no_outer
      always_comb outer_all[s] = '0;
    end

    // an error slicer swaps its upper quantile with the median it returns to, because its phase votes
    // again while the other measured phase takes its turn and must not hold the quantile
    if (KIND != 1 && MEASURED[PHASE]) begin : stored_middle
      always_ff @(posedge clk)
        if (command == CMD_SET_SPLIT ||
            KIND == 2 && command == CMD_STORE_MIDDLE_HIGH && measure_phases[PHASE])
          middle_all[s] <= value_own;
    end else begin : no_middle
      always_comb middle_all[s] = '0;
    end
  end

  assign thr_hi = code_all[31:0];
  assign thr_lo = code_all[63:32];
  assign thr_err = code_all[95:64];
  assign settled = &settled_each;
  assign placed = pending_all == '0;

  // full scale
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pinned <= 1'b0;
    else if (clear)
      pinned <= 1'b0;
    else if (update && mode != ADAPT_HOLD && mode != ADAPT_TRACK && (value_next == THR_FULL || value_next == -THR_FULL))
      pinned <= 1'b1;

  // upper sub-eye opening from the stored quantiles
  logic signed [14:0] gap;
  logic [7:0] steps;

  always_comb begin
    gap = '0;
    steps = '0;
    opening = 8'd255;
    for (int p = 0; p < 4; p++)
      if (MEASURED[p]) begin
        gap = (15'(outer_all[8+p]) - 15'(middle_all[8+p]) + 15'sd32) >>> THR_FRACTION;
        steps = gap < 0 ? 8'd0 : gap > 15'sd255 ? 8'd255 : 8'(gap);
        if (measure_phases[p] && steps < opening)
          opening = steps;
      end
    if ((measure_phases & MEASURED) == 4'd0)
      opening = 8'd0;
  end

endmodule
