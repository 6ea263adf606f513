`timescale 1ps / 1ps
module model_channel (
    input  logic        clk,
    input  logic        sampled,
    input  real         instant_ps [16],
    input  real         nominal_ps [16],
    input  logic [2:0]  ctle_code,
    input  real         ppm,
    input  real         sj_uipp,
    input  real         sj_hz,
    input  real         phase_ps,
    input  real         noise_mv,
    input  real         closed_noise_mv,
    input  real         scale [8],
    input  logic [7:0]  closed,
    input  logic        tx_on,
    input  logic        prbs31,
    input  logic        estimate,
    input  longint unsigned seed_offset,
    output real         y_mv [16],
    output real         clean_mv [16],
    output real         slope_mv_ps [16],
    output int          level [16],
    output logic [15:0] expected,
    output logic [15:0] rising,
    output longint      symbol [16],
    output real         phase_error_ps [16],
    output logic        valid
);
  import model_support::*;

  localparam int RING = 1024;
  localparam int GRID = 4096;
  localparam real UI_PS = 62.5;

  real pulse [8][GRID];
  real lock [8];
  real grid_start, grid_step, grid_end;
  int grid_count;
  real tx_start;
  real launch[RING];
  int w[RING];
  longint newest;
  real nominal_next;
  int last_w;
  longint unsigned pattern, seed;
  longint unsigned tick;

  initial begin
    string path;
    values_t grid, one;
    path = parameter_path();
    grid = load(path, "pulse_grid_ps");
    grid_start = grid[0];
    grid_step = grid[1];
    grid_count = int'(grid[2]);
    grid_end = grid_start + grid_step * real'(grid_count - 1);
    for (int code = 0; code < 8; code++) begin
      one = load(path, $sformatf("pulse_%0d", code));
      if (one.size() != grid_count || grid_count > GRID) $fatal(1, "model_channel: pulse %0d has %0d points", code, one.size());
      foreach (one[i]) pulse[code][i] = one[i];
    end
    one = load(path, "lock_ps");
    foreach (lock[code]) lock[code] = one[code];
    tx_start = load(path, "tx_start_ps")[0];

    // symbols before the transmitter starts carry no signal
    for (int i = 0; i < RING; i++) begin
      launch[i] = -1.0e18;
      w[i] = 0;
    end
    newest = RING - 1;
    nominal_next = tx_start;
    last_w = 0;
    pattern = 64'h7FFF_FFFF;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = mix(seed ^ 64'hD1B5_4A32_D192_ED03);
    tick = 0;
    valid = 0;
  end

  // precoded prbs7 (x^7 + x^6 + 1) or prbs31 (x^31 + x^28 + 1)
  function automatic int next_bit();
    int bit_;
    if (prbs31) begin
      bit_ = int'(((pattern >> 30) ^ (pattern >> 27)) & 1);
      pattern = ((pattern << 1) | longint'(bit_)) & 64'h7FFF_FFFF;
    end else begin
      bit_ = int'(((pattern >> 6) ^ (pattern >> 5)) & 1);
      pattern = ((pattern << 1) | longint'(bit_)) & 64'h7F;
      if (pattern == 0) pattern = 64'h7F;
    end
    return bit_;
  endfunction

  function automatic int slot_of(longint k);
    return int'(k[9:0]);
  endfunction

  function automatic void advance(real horizon);
    int slot;
    real jitter;
    while (launch[slot_of(newest)] <= horizon) begin
      newest = newest + 1;
      slot = slot_of(newest);
      last_w = last_w ^ next_bit();
      jitter = (sj_uipp != 0.0) ? sj_uipp / 2.0 * UI_PS * $sin(6.283185307179586 * sj_hz * nominal_next * 1.0e-12) : 0.0;
      launch[slot] = nominal_next + jitter + phase_ps;
      w[slot] = tx_on ? 2 * last_w - 1 : 0;
      nominal_next = nominal_next + UI_PS / (1.0 + ppm * 1.0e-6);
    end
  endfunction

  function automatic real response(real t, int code);
    real sum, tau, position, fraction;
    int index, slot;
    sum = 0.0;
    for (longint k = newest; k > newest - RING + 1; k--) begin
      slot = slot_of(k);
      tau = t - launch[slot];
      if (tau < grid_start) continue;
      if (tau >= grid_end) break;
      position = (tau - grid_start) / grid_step;
      index = int'($floor(position));
      fraction = position - real'(index);
      sum += real'(w[slot]) * (pulse[code][index] + fraction * (pulse[code][index + 1] - pulse[code][index]));
    end
    return sum * scale[code];
  endfunction

  always @(posedge clk) begin
    int code, slot, best;
    real latest, error, best_error, t;
    real y [16], clean [16], slope [16], offset [16];
    int levels [16];
    logic [15:0] wanted, rise;
    longint symbols [16];
    longint unsigned stream;
    valid <= sampled;
    tick <= tick + 1;
    if (sampled) begin
      code = int'(ctle_code);
      // offset 0 keeps the seed's own stream of draws
      stream = (seed_offset == 0) ? seed : mix(seed ^ (seed_offset * 64'hA076_1D64_78BD_642F));
      latest = 0.0;
      for (int s = 0; s < 16; s++) begin
        if (instant_ps[s] > latest) latest = instant_ps[s];
        if (nominal_ps[s] > latest) latest = nominal_ps[s];
      end
      advance(latest + 2.0 - grid_start);

      for (int s = 0; s < 16; s++) begin
        t = nominal_ps[s];

        // the symbol decided here is the one whose lock instant lies nearest
        best = slot_of(newest);
        best_error = 1.0e18;
        symbols[s] = newest - RING;
        for (longint k = newest; k > newest - RING + 2; k--) begin
          slot = slot_of(k);
          error = t - launch[slot] - lock[code];
          if (error > 2.0 * UI_PS) break;
          if ((error < 0 ? -error : error) < (best_error < 0 ? -best_error : best_error)) begin
            best_error = error;
            best = slot;
            symbols[s] = k - RING;
          end
        end
        levels[s] = w[best] + w[(best + RING - 1) % RING];
        wanted[s] = (levels[s] == 0);
        rise[s] = (w[best] > 0);
        offset[s] = best_error;

        y[s] = response(instant_ps[s], code) + noise_mv * normal_at(stream, 32 * tick + 2 * s);
        if (closed[code]) y[s] += closed_noise_mv * normal_at(stream, 32 * tick + 2 * s + 1);
        if (estimate) begin
          clean[s] = response(t, code);
          slope[s] = response(t + 0.5, code) - response(t - 0.5, code);
        end else begin
          clean[s] = 0.0;
          slope[s] = 0.0;
        end
      end
      y_mv <= y;
      clean_mv <= clean;
      slope_mv_ps <= slope;
      level <= levels;
      expected <= wanted;
      rising <= rise;
      symbol <= symbols;
      phase_error_ps <= offset;
    end
  end

endmodule
