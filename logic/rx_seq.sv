`timescale 1ps/1ps
module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        train,
    input  logic        idle_request,
    input  logic        ctle_override_enable,
    input  logic [2:0]  ctle_override_code,
    input  logic [15:0] coarse_cycles,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] sync_timeout,
    input  logic [15:0] centre_timeout,
    input  logic [15:0] measure_cycles,
    input  logic [15:0] retrain_timeout,
    input  logic [7:0]  wake_clock_cycles,
    input  logic [15:0] wake_refill_cycles,
    input  logic [7:0]  open_minimum,
    input  logic [3:0]  open_margin,
    input  logic        locked,
    input  logic        replica_synced,
    input  logic        settled,
    input  logic        pinned,
    input  logic        placed,
    input  logic [7:0]  opening,
    output logic [3:0]  state,
    output logic [1:0]  loop_mode,
    output logic        use_replica,
    output logic [3:0]  vote_phases,
    output logic        lock_clear,
    output logic        replica_start,
    output logic [2:0]  mode_hi,
    output logic [2:0]  mode_lo,
    output logic [2:0]  mode_err,
    output logic [2:0]  mode_measure,
    output logic [3:0]  measure_phases,
    output logic [2:0]  command,
    output logic        clear,
    output logic        freeze,
    output logic        slicer_en,
    output logic        clk_en,
    output logic [2:0]  ctle_code,
    output logic        trained,
    output logic        failed,
    output logic        final_retrain,
    output logic [3:0]  cause,
    output logic [2:0]  best_code,
    output logic        best_valid,
    output logic [7:0]  closed_codes,
    output logic [15:0] close_reasons,
    output logic [63:0] openings,
    output logic        acquire,
    output logic        integral_clear
);

  import rx_pkg::*;

  localparam logic [3:0] S_OFF = 4'd0;
  localparam logic [3:0] S_COARSE = 4'd1;
  localparam logic [3:0] S_LOCK = 4'd2;
  localparam logic [3:0] S_SYNC = 4'd3;
  localparam logic [3:0] S_CENTRE_OUTER = 4'd4;
  localparam logic [3:0] S_CENTRE_MIDDLE = 4'd5;
  localparam logic [3:0] S_MEASURE_OUTER = 4'd6;
  localparam logic [3:0] S_MEASURE_MIDDLE = 4'd7;
  localparam logic [3:0] S_SCORE = 4'd8;
  localparam logic [3:0] S_APPLY = 4'd9;
  localparam logic [3:0] S_TRACK = 4'd10;
  localparam logic [3:0] S_FAILED = 4'd11;
  localparam logic [3:0] S_PLACE = 4'd12;

  localparam logic [3:0] CAUSE_NONE = 4'd0;
  localparam logic [3:0] CAUSE_NO_CODE = 4'd1;
  localparam logic [3:0] CAUSE_LOCK = 4'd2;
  localparam logic [3:0] CAUSE_SYNC = 4'd3;
  localparam logic [3:0] CAUSE_CENTRE = 4'd4;
  localparam logic [3:0] CAUSE_FULL_SCALE = 4'd5;
  localparam logic [3:0] CAUSE_RETRAIN = 4'd6;
  localparam logic [3:0] CAUSE_RANGE = 4'd7;

  localparam logic [1:0] CLOSED_TIMEOUT = 2'd1;
  localparam logic [1:0] CLOSED_CENTRE = 2'd2;
  localparam logic [1:0] CLOSED_FULL_SCALE = 2'd3;

  localparam logic [3:0] MEASURED = 4'b0101;

  // idle and wake
  localparam logic [1:0] P_ON = 2'd0;
  localparam logic [1:0] P_IDLE = 2'd1;
  localparam logic [1:0] P_CLOCKS = 2'd2;
  localparam logic [1:0] P_REFILL = 2'd3;

  logic [1:0]  power;
  logic [15:0] power_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      power <= P_ON;
      power_count <= '0;
      clk_en <= 1'b1;
      slicer_en <= 1'b1;
    end else begin
      power_count <= power_count + 16'd1;
      case (power)
        P_ON:
          if (idle_request) begin
            power <= P_IDLE;
            slicer_en <= 1'b0;
            clk_en <= 1'b0;
          end
        P_IDLE:
          if (!idle_request) begin
            power <= P_CLOCKS;
            power_count <= '0;
            clk_en <= 1'b1;
          end
        P_CLOCKS:
          if (idle_request) begin
            power <= P_IDLE;
            clk_en <= 1'b0;
          end else if (power_count >= 16'(wake_clock_cycles)) begin
            power <= P_REFILL;
            power_count <= '0;
            slicer_en <= 1'b1;
          end
        default:
          if (idle_request) begin
            power <= P_IDLE;
            slicer_en <= 1'b0;
            clk_en <= 1'b0;
          end else if (power_count >= wake_refill_cycles)
            power <= P_ON;
      endcase
    end

  assign freeze = power != P_ON;

  // training
  logic [15:0] timer, retrain_timer;
  logic [2:0]  sweep_code;
  logic [7:0]  best_opening;
  logic        start_pending, pinned_now, full_scale_seen;
  logic        measure_pass, measure_pass_q;
  logic [3:0]  measuring;
  logic [2:0]  chosen_code;

  // a new state's clear reaches the loops a cycle late, so their flags are ignored until then
  assign pinned_now = pinned && timer >= 16'd2;

  always_comb begin
    full_scale_seen = 1'b0;
    for (int c = 0; c < 8; c++)
      full_scale_seen = full_scale_seen | (close_reasons[2*c +: 2] == CLOSED_FULL_SCALE);
  end

  // the lowest open code within the margin of the largest opening
  always_comb begin
    chosen_code = best_code;
    for (int c = 7; c >= 0; c--)
      if (!closed_codes[c] && openings[8*c +: 8] >= open_minimum &&
          {1'b0, openings[8*c +: 8]} + {5'd0, open_margin} >= {1'b0, best_opening})
        chosen_code = 3'(c);
  end

  // phases 0 and 2 measure in turn, so three phases keep voting. The selection follows the pass a
  // cycle late, because the command that stores a pass's quantile arrives a cycle after the state.
  assign measuring = measure_pass_q ? 4'b0100 : 4'b0001;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      measure_pass_q <= 1'b0;
    else
      measure_pass_q <= measure_pass;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_OFF;
      timer <= '0;
      retrain_timer <= '0;
      sweep_code <= '0;
      ctle_code <= '0;
      final_retrain <= 1'b0;
      trained <= 1'b0;
      failed <= 1'b0;
      cause <= CAUSE_NONE;
      best_code <= '0;
      best_valid <= 1'b0;
      best_opening <= '0;
      closed_codes <= '0;
      close_reasons <= '0;
      openings <= '0;
      start_pending <= 1'b0;
      measure_pass <= 1'b0;
      command <= CMD_NONE;
      clear <= 1'b0;
      lock_clear <= 1'b0;
      replica_start <= 1'b0;
      integral_clear <= 1'b0;
    end else begin
      command <= CMD_NONE;
      clear <= 1'b0;
      lock_clear <= 1'b0;
      replica_start <= 1'b0;
      integral_clear <= 1'b0;
      if (train)
        start_pending <= 1'b1;

      if (!freeze) begin
        timer <= timer == 16'hffff ? timer : timer + 16'd1;
        retrain_timer <= retrain_timer == 16'hffff ? retrain_timer : retrain_timer + 16'd1;

        if (train || start_pending) begin
          start_pending <= 1'b0;
          trained <= 1'b0;
          failed <= 1'b0;
          cause <= CAUSE_NONE;
          best_valid <= 1'b0;
          best_opening <= '0;
          best_code <= '0;
          closed_codes <= '0;
          close_reasons <= '0;
          openings <= '0;
          measure_pass <= 1'b0;
          sweep_code <= '0;
          ctle_code <= ctle_override_enable ? ctle_override_code : 3'd0;
          final_retrain <= ctle_override_enable;
          retrain_timer <= '0;
          state <= S_COARSE;
          timer <= '0;
          command <= CMD_INIT;
          clear <= 1'b1;
          // a training starts from zero frequency, since an integral word left far off by a slip is
          // beyond what the acquisition gains pull in and closes every code
          integral_clear <= 1'b1;
        end else if (final_retrain && state != S_TRACK && state != S_FAILED && state != S_OFF &&
                     retrain_timer >= retrain_timeout) begin
          state <= S_FAILED;
          failed <= 1'b1;
          cause <= CAUSE_RETRAIN;
        end else begin
          case (state)
            S_COARSE:
              if (pinned_now)
                close_code(CAUSE_FULL_SCALE);
              else if (timer >= coarse_cycles)
                enter(S_LOCK);

            S_LOCK:
              if (locked && timer >= 16'd2) begin
                enter(S_SYNC);
                replica_start <= 1'b1;
              end else if (timer >= lock_timeout)
                close_code(CAUSE_LOCK);

            S_SYNC:
              if (replica_synced && timer >= 16'd2)
                enter(S_CENTRE_OUTER);
              else if (timer >= sync_timeout)
                close_code(CAUSE_SYNC);

            S_CENTRE_OUTER:
              if (pinned_now)
                close_code(CAUSE_FULL_SCALE);
              else if (settled && timer >= 16'd8) begin
                enter(S_CENTRE_MIDDLE);
                command <= CMD_STORE_OUTER;
              end else if (timer >= centre_timeout)
                close_code(CAUSE_CENTRE);

            S_CENTRE_MIDDLE:
              if (pinned_now)
                close_code(CAUSE_FULL_SCALE);
              else if (settled && timer >= 16'd8) begin
                enter(S_PLACE);
                command <= CMD_SET_SPLIT;
              end else if (timer >= centre_timeout)
                close_code(CAUSE_CENTRE);

            // The data thresholds are placed one at each of their turns, within 12 cycles of the command,
            // so the measurement and tracking start only once the last one is in place.
            S_PLACE:
              if (placed && timer >= 16'd2) begin
                if (final_retrain) begin
                  state <= S_TRACK;
                  trained <= 1'b1;
                end else
                  enter(S_MEASURE_OUTER);
              end

            S_MEASURE_OUTER:
              if (timer == 16'd1)
                command <= CMD_MEASURE_START;
              else if (pinned_now)
                close_code(CAUSE_FULL_SCALE);
              else if (timer >= measure_cycles) begin
                enter(S_MEASURE_MIDDLE);
                command <= CMD_STORE_OUTER_LOW;
              end

            S_MEASURE_MIDDLE:
              if (pinned_now)
                close_code(CAUSE_FULL_SCALE);
              else if (timer >= measure_cycles) begin
                command <= CMD_STORE_MIDDLE_HIGH;
                if (measure_pass)
                  enter(S_SCORE);
                else begin
                  measure_pass <= 1'b1;
                  enter(S_MEASURE_OUTER);
                end
              end

            // the stored quantiles give the opening one cycle after the command
            S_SCORE:
              if (timer >= 16'd1) begin
                openings[8*sweep_code +: 8] <= opening;
                if (opening >= open_minimum && (!best_valid || opening > best_opening)) begin
                  best_valid <= 1'b1;
                  best_opening <= opening;
                  best_code <= sweep_code;
                end
                next_code();
              end

            S_APPLY:
              if (!best_valid) begin
                state <= S_FAILED;
                failed <= 1'b1;
                cause <= full_scale_seen ? CAUSE_RANGE : CAUSE_NO_CODE;
              end else begin
                ctle_code <= chosen_code;
                best_code <= chosen_code;
                final_retrain <= 1'b1;
                retrain_timer <= '0;
                enter(S_COARSE);
                command <= CMD_INIT;
              end

            default: ;
          endcase
        end
      end
    end

  task automatic enter(input logic [3:0] next);
    state <= next;
    timer <= '0;
    clear <= 1'b1;
    if (next == S_LOCK)
      lock_clear <= 1'b1;
  endtask

  // closing a code
  task automatic close_code(input logic [3:0] reason);
    if (final_retrain) begin
      state <= S_FAILED;
      failed <= 1'b1;
      cause <= reason;
    end else begin
      closed_codes[sweep_code] <= 1'b1;
      close_reasons[2*sweep_code +: 2] <= reason == CAUSE_FULL_SCALE ? CLOSED_FULL_SCALE :
                                          reason == CAUSE_CENTRE ? CLOSED_CENTRE : CLOSED_TIMEOUT;
      openings[8*sweep_code +: 8] <= 8'd0;
      next_code();
    end
  endtask

  task automatic next_code();
    measure_pass <= 1'b0;
    if (sweep_code == 3'd7)
      state <= S_APPLY;
    else begin
      sweep_code <= sweep_code + 3'd1;
      ctle_code <= sweep_code + 3'd1;
      enter(S_COARSE);
      command <= CMD_INIT;
    end
  endtask

  // state settings
  assign acquire = state == S_COARSE || state == S_LOCK;

  always_comb begin
    loop_mode = LOOP_RUN;
    use_replica = 1'b0;
    vote_phases = 4'b1111;
    mode_hi = ADAPT_HOLD;
    mode_lo = ADAPT_HOLD;
    mode_err = ADAPT_HOLD;
    mode_measure = ADAPT_HOLD;
    measure_phases = 4'b0000;
    case (state)
      S_OFF, S_FAILED: loop_mode = LOOP_HOLD;
      S_COARSE: begin
        loop_mode = LOOP_COAST;
        mode_hi = ADAPT_COARSE;
        mode_lo = ADAPT_COARSE;
        mode_err = ADAPT_COARSE;
      end
      S_CENTRE_OUTER: begin
        use_replica = 1'b1;
        mode_hi = ADAPT_OUTER;
        mode_lo = ADAPT_OUTER;
        mode_err = ADAPT_MIDDLE;
      end
      S_CENTRE_MIDDLE: begin
        use_replica = 1'b1;
        mode_hi = ADAPT_MIDDLE;
        mode_lo = ADAPT_MIDDLE;
        mode_err = ADAPT_MIDDLE;
      end
      S_PLACE: begin
        use_replica = 1'b1;
        mode_err = ADAPT_MIDDLE;
      end
      S_MEASURE_OUTER, S_MEASURE_MIDDLE: begin
        use_replica = 1'b1;
        vote_phases = ~measuring;
        mode_err = ADAPT_MIDDLE;
        mode_measure = state == S_MEASURE_OUTER ? ADAPT_OUTER_LOW : ADAPT_MIDDLE_HIGH;
        measure_phases = measuring;
      end
      // the second pass's quantile is stored in the first cycle
      S_SCORE: begin
        use_replica = 1'b1;
        measure_phases = timer == 16'd0 ? measuring : MEASURED;
      end
      S_TRACK: mode_err = ADAPT_TRACK;
      default: ;
    endcase
  end

endmodule
