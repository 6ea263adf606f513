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

  // hi 0..3, lo 4..7, err 8..11
  logic [14*4-1:0]       value_err, middle_hi, outer_hi, outer_low_all, middle_high_all;
  logic [SLICERS-1:0]    settled_each, pinned_each;
  logic [8*SLICERS-1:0]  code_all;

  logic [5:0] step_quarter;
  assign step_quarter = (step_train >> 2) == 6'd0 ? 6'd1 : step_train >> 2;

  for (genvar s = 0; s < SLICERS; s++) begin : slicer
    localparam int KIND = s / 4;
    localparam int PHASE = s % 4;

    logic [31:0] decision, select;
    logic [2:0]  mode;
    logic [3:0]  up, down;
    logic [5:0]  unit;
    logic [3:0]  above, below;
    logic signed [8:0]  weighted;
    logic signed [14:0] delta, sum;
    logic signed [13:0] value, value_next, outer, middle, init_value;
    logic [3:0]  reversals;
    logic        last_up, pin;

    assign decision = KIND == 0 ? hi : KIND == 1 ? lo : err;

    if (KIND == 0) begin : kind_hi
      assign mode = mode_hi;
    end else if (KIND == 1) begin : kind_lo
      assign mode = mode_lo;
    end else begin : kind_err
      assign mode = measure_phases[PHASE] ? mode_measure : mode_err;
    end

    // class and quantile weights
    always_comb begin
      select = '0;
      up = 4'd1;
      down = 4'd1;
      unit = step_train;
      case (mode)
        ADAPT_COARSE: begin
          select = '1;
          unit = step_quarter;
          if (KIND == 0)
            up = 4'd3;
          else if (KIND == 1)
            down = 4'd3;
        end
        ADAPT_OUTER: select = KIND == 1 ? class_neg : class_pos;
        ADAPT_MIDDLE: select = class_mid;
        ADAPT_OUTER_LOW: begin
          select = class_pos;
          down = 4'd15;
          unit = step_quarter;
        end
        ADAPT_MIDDLE_HIGH: begin
          select = class_mid;
          up = 4'd15;
          unit = step_quarter;
        end
        ADAPT_TRACK: begin
          select = class_mid;
          unit = step_track;
        end
        default: unit = 6'd0;
      endcase
      select = select & {8{4'(1 << PHASE)}};
    end

    always_comb begin
      above = 4'(count_ones(select & decision));
      below = 4'(count_ones(select & ~decision));
      weighted = $signed({1'b0, {4'd0, above} * {4'd0, up}}) - $signed({1'b0, {4'd0, below} * {4'd0, down}});
      delta = 15'(weighted) * $signed({9'd0, unit});
      sum = 15'(value) + delta;
      if (sum > 15'(THR_FULL))
        value_next = THR_FULL;
      else if (sum < -15'(THR_FULL))
        value_next = -THR_FULL;
      else
        value_next = 14'(sum);
    end

    assign init_value = KIND == 0 ? 14'($signed({1'b0, thr_init, 6'd0})) :
                        KIND == 1 ? -14'($signed({1'b0, thr_init, 6'd0})) : 14'sd0;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        value <= KIND == 0 ? 14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) :
                 KIND == 1 ? -14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) : 14'sd0;
        outer <= '0;
        middle <= '0;
      end else begin
        case (command)
          CMD_INIT: value <= init_value;
          CMD_STORE_OUTER: outer <= value;
          CMD_SET_HALF: begin
            middle <= value;
            if (KIND != 2)
              value <= 14'((15'(outer) + 15'(value)) >>> 1);
          end
          CMD_MEASURE_START:
            if (KIND == 2 && measure_phases[PHASE])
              value <= thr_clamp(16'(middle) + 16'($signed(outer_hi[14*PHASE +: 14])) -
                                 16'($signed(middle_hi[14*PHASE +: 14])));
          CMD_STORE_OUTER_LOW, CMD_STORE_MIDDLE_HIGH:
            if (KIND == 2 && measure_phases[PHASE])
              value <= middle;
          default:
            if (!freeze)
              value <= value_next;
        endcase
      end

    // settling and full scale
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        reversals <= '0;
        last_up <= 1'b0;
        pin <= 1'b0;
      end else if (clear) begin
        reversals <= '0;
        pin <= 1'b0;
      end else if (!freeze && command == CMD_NONE) begin
        if (delta != 15'sd0) begin
          last_up <= delta > 15'sd0;
          if ((delta > 15'sd0) != last_up && reversals != 4'd15)
            reversals <= reversals + 4'd1;
        end
        if (mode != ADAPT_HOLD && mode != ADAPT_TRACK && (value_next == THR_FULL || value_next == -THR_FULL))
          pin <= 1'b1;
      end

    assign settled_each[s] = !(mode == ADAPT_OUTER || mode == ADAPT_MIDDLE) || reversals >= 4'd12;
    assign pinned_each[s] = pin;
    if (KIND == 0) begin : medians_hi
      assign outer_hi[14*PHASE +: 14] = outer;
      assign middle_hi[14*PHASE +: 14] = middle;
    end else if (KIND == 2) begin : value_out
      assign value_err[14*PHASE +: 14] = value;
    end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        code_all[8*s +: 8] <= thr_code(KIND == 0 ? 14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) :
                                       KIND == 1 ? -14'($signed({1'b0, THR_INIT_DEFAULT, 6'd0})) : 14'sd0);
      else
        code_all[8*s +: 8] <= thr_code(value);
  end

  assign thr_hi = code_all[31:0];
  assign thr_lo = code_all[63:32];
  assign thr_err = code_all[95:64];
  assign settled = &settled_each;
  assign pinned = |pinned_each;

  // measured quantiles
  for (genvar p = 0; p < 4; p++) begin : measure
    logic signed [13:0] outer_low, middle_high;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        outer_low <= '0;
        middle_high <= '0;
      end else if (measure_phases[p]) begin
        if (command == CMD_STORE_OUTER_LOW)
          outer_low <= $signed(value_err[14*p +: 14]);
        if (command == CMD_STORE_MIDDLE_HIGH)
          middle_high <= $signed(value_err[14*p +: 14]);
      end

    assign outer_low_all[14*p +: 14] = outer_low;
    assign middle_high_all[14*p +: 14] = middle_high;
  end

  // upper sub-eye opening
  logic signed [14:0] gap;
  logic [7:0] steps;

  always_comb begin
    gap = '0;
    steps = '0;
    opening = 8'd255;
    for (int p = 0; p < 4; p++) begin
      gap = (15'($signed(outer_low_all[14*p +: 14])) - 15'($signed(middle_high_all[14*p +: 14])) + 15'sd32) >>> THR_FRACTION;
      steps = gap < 0 ? 8'd0 : gap > 15'sd255 ? 8'd255 : 8'(gap);
      if (measure_phases[p] && steps < opening)
        opening = steps;
    end
    if (measure_phases == 4'd0)
      opening = 8'd0;
  end

endmodule
