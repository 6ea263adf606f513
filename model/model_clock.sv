`timescale 1ps / 1ps
module model_clock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clk_en,
    input  logic [1:0]  quad_i,
    input  logic [15:0] therm_i,
    input  logic [1:0]  quad_q,
    input  logic [15:0] therm_q,
    input  real         rj_ps,
    input  longint unsigned seed_offset,
    output real         instant_ps [16],
    output real         nominal_ps [16],
    output logic        sampled,
    output real         now_ps,
    output int          code_i,
    output int          code_q,
    output longint      unwrapped_i,
    output int          step_violations,
    output int          therm_violations
);
  import model_support::*;

  real delays [64];
  real instants [4];
  real clock_start, period;
  int chain;
  longint cycle;
  longint turns;
  int last_i;
  logic started;
  longint unsigned seed;

  initial begin
    string path;
    values_t values;
    path = parameter_path();
    values = load(path, "pi_delays_ps");
    if (values.size() != 64) $fatal(1, "model_clock: 64 interpolator delays expected");
    foreach (delays[c]) delays[c] = values[c];
    values = load(path, "instants_ps");
    if (values.size() != 4) $fatal(1, "model_clock: 4 phase instants expected");
    foreach (instants[p]) instants[p] = values[p];
    clock_start = load(path, "clock_start_ps")[0];
    period = load(path, "period_ps")[0];
    chain = int'(load(path, "chain_code")[0]);
    cycle = 0;
    turns = 0;
    started = 0;
    step_violations = 0;
    therm_violations = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = mix(seed ^ 64'h9E37_79B9_7F4A_7C15);
  end

  function automatic int decoded(logic [1:0] quad, logic [15:0] therm, output logic bad);
    int q, lines, fine;
    case (quad)
      2'b00: q = 0;
      2'b01: q = 1;
      2'b11: q = 2;
      default: q = 3;
    endcase
    lines = $countones(therm);
    bad = (therm != 16'((32'h1 << lines) - 1));
    fine = (q % 2 == 0) ? lines : 16 - lines;
    return (16 * q + fine) % 64;
  endfunction

  function automatic real wrapped(real value);
    real folded;
    folded = value - period * $floor(value / period + 0.5);
    return folded;
  endfunction

  always @(posedge clk) begin
    int ci, cq, step;
    logic bad_i, bad_q;
    real shift_i, shift_q, base;
    real nominal [16], jittered [16];
    longint unsigned stream;
    // offset 0 keeps the seed's own stream of draws
    stream = (seed_offset == 0) ? seed : mix(seed ^ (seed_offset * 64'hA076_1D64_78BD_642F));
    ci = decoded(quad_i, therm_i, bad_i);
    cq = decoded(quad_q, therm_q, bad_q);
    if (rst_n && (bad_i || bad_q)) therm_violations <= therm_violations + 1;

    // one step a cycle outside reset; the unwrapped code counts turns of the circle
    if (started) begin
      step = ((ci - last_i + 96) % 64) - 32;
      if (rst_n && (step > 1 || step < -1)) begin
        step_violations <= step_violations + 1;
        $display("assertion: interpolator code stepped from %0d to %0d at %0t", last_i, ci, $time);
      end
      if (last_i == 63 && ci == 0) turns = turns + 1;
      else if (last_i == 0 && ci == 63) turns = turns - 1;
    end
    started <= 1;
    last_i <= ci;

    shift_i = delays[ci] + period * real'(turns) - delays[chain];
    shift_q = wrapped(delays[cq] - delays[(chain + 16) % 64] - (delays[ci] - delays[chain]));
    for (int j = 0; j < 4; j++) begin
      for (int p = 0; p < 4; p++) begin
        base = clock_start + real'(cycle + j) * period + instants[p] + shift_i + ((p % 2 == 1) ? shift_q : 0.0);
        nominal[4 * j + p] = base;
        jittered[4 * j + p] = base + rj_ps * normal_at(stream, longint'(4 * (cycle + j) + p));
      end
    end
    nominal_ps <= nominal;
    instant_ps <= jittered;
    now_ps <= clock_start + real'(cycle) * period;
    cycle <= cycle + 4;
    sampled <= clk_en;
    code_i <= ci;
    code_q <= cq;
    unwrapped_i <= longint'(ci) + 64 * turns;
  end

endmodule
