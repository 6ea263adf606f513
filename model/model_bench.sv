`timescale 1ps / 1ps

module model_bench;
  import model_support::*;

  localparam real UI_PS = 62.5;
  localparam real CODE_PS = 250.0 / 64.0;
  localparam int REFILL = 6;
  localparam int CODE_LATENCY = 3;
  localparam int HISTORY = 8192;
  localparam int CODE_HISTORY = 4096;
  localparam int STATUS = 1;
  localparam int TRAIN_LIMIT = 400000;
  localparam int AFTER_TRAINING = 2000;

  // clocks and logic
  logic clk_1g = 0;
  logic rst_n = 1;
  always #500 clk_1g = ~clk_1g;

  logic [15:0] hi_w, lo_w, err_w;
  logic [5:0]  reg_addr = 6'(STATUS);
  logic [15:0] reg_wdata = 0;
  logic        reg_we = 0;
  logic [15:0] reg_rdata;
  logic        clk_500;
  logic [2:0]  ctle_code;
  logic [1:0]  quad_i, quad_q;
  logic [15:0] therm_i, therm_q;
  logic [31:0] thr_hi, thr_lo, thr_err;
  logic        slicer_en, clk_en;
  logic [31:0] rx_data;
  logic        rx_valid, trained, failed;

  rx_logic dut (.*);

  // knobs
  real ppm = 0.0, sj_uipp = 0.0, sj_hz = 2.0e6, phase_ps = 0.0;
  real noise_mv = 1.5, closed_noise_mv = 80.0, rj_ui = 0.01;
  real scale [8] = '{default: 1.0};
  real extra_offset [12] = '{default: 0.0};
  logic [7:0] closed = 0;
  logic tx_on = 1, prbs31 = 0, estimate = 0, trace = 0;
  real rj_ps;
  assign rj_ps = rj_ui * UI_PS;
  longint unsigned seed_offset = 0;

  // model
  real instant_ps [16], nominal_ps [16], now_ps;
  logic sampled;
  int code_i, code_q, step_violations, therm_violations;
  longint unwrapped_i;

  model_clock clock (
      .clk(clk_1g), .rst_n, .clk_en, .quad_i, .therm_i, .quad_q, .therm_q, .rj_ps, .seed_offset,
      .instant_ps, .nominal_ps, .sampled, .now_ps, .code_i, .code_q, .unwrapped_i, .step_violations,
      .therm_violations);

  real y_mv [16], clean_mv [16], slope_mv_ps [16], phase_error_ps [16];
  int level [16];
  logic [15:0] expected, rising;
  longint symbol [16];
  logic valid;

  model_channel channel (
      .clk(clk_1g), .sampled, .instant_ps, .nominal_ps, .ctle_code, .ppm, .sj_uipp, .sj_hz, .phase_ps,
      .noise_mv, .closed_noise_mv, .scale, .closed, .tx_on, .prbs31, .estimate, .seed_offset, .y_mv,
      .clean_mv, .slope_mv_ps, .level, .expected, .rising, .symbol, .phase_error_ps, .valid);

  logic [3:0] decision [12];
  real threshold_mv [12];
  logic full_scale [12];
  logic [3:0] hi_d [4], lo_d [4], err_d [4];

  for (genvar k = 0; k < 12; k++) begin : slicers
    localparam int KIND = k / 4;
    localparam int PHASE = k % 4;
    real phase_y [4];
    logic [7:0] code;
    assign code = (KIND == 0) ? thr_hi[8 * PHASE +: 8] : (KIND == 1) ? thr_lo[8 * PHASE +: 8] : thr_err[8 * PHASE +: 8];
    always_comb for (int j = 0; j < 4; j++) phase_y[j] = y_mv[4 * j + PHASE];
    model_slicer #(.INDEX(k)) slicer (
        .clk(clk_1g), .valid, .enable(slicer_en && clk_en), .y_mv(phase_y), .code,
        .extra_offset_mv(extra_offset[k]), .decision(decision[k]), .threshold_mv(threshold_mv[k]),
        .full_scale(full_scale[k]));
  end

  always_comb
    for (int p = 0; p < 4; p++) begin
      hi_d[p] = decision[p];
      lo_d[p] = decision[4 + p];
      err_d[p] = decision[8 + p];
    end

  model_deser deser (.clk(clk_1g), .hi(hi_d), .lo(lo_d), .err(err_d), .hi_w, .lo_w, .err_w);

  // channel outputs delayed to line up with the slicer decisions
  logic [15:0] expected_q, rising_q;
  int level_q [16];
  real clean_q [16], slope_q [16], phase_error_q [16];
  longint symbol_q [16];
  logic valid_q;
  real now_q, now_qq;

  always @(posedge clk_1g) begin
    expected_q <= expected;
    rising_q <= rising;
    level_q <= level;
    clean_q <= clean_mv;
    slope_q <= slope_mv_ps;
    phase_error_q <= phase_error_ps;
    symbol_q <= symbol;
    valid_q <= valid;
    now_q <= now_ps;
    now_qq <= now_q;
  end

  // statistics
  logic counting = 0, wake_mode = 0, locked_only = 0;
  longint bits, errors, impossible, slips, cycles, inside_code, skipped;
  longint state_cycles [16], state_inside [16];
  real state_worst [16];
  longint travel_start, votes;
  real vote_sum, vote_zero;
  real worst_error, sum_error, probability, last_error_ps, start_ps;
  longint probability_count;
  longint last_symbol;
  logic have_symbol;
  int lock_violations = 0, range_violations = 0, wake_violations = 0;
  logic [15:0] status_q = 0;

  task automatic clear_statistics();
    bits = 0; errors = 0; impossible = 0; slips = 0; cycles = 0; inside_code = 0; skipped = 0;
    worst_error = 0.0; sum_error = 0.0; probability = 0.0; probability_count = 0;
    last_error_ps = -1.0; have_symbol = 0;
    foreach (state_cycles[i]) begin
      state_cycles[i] = 0; state_inside[i] = 0; state_worst[i] = 0.0;
    end
    travel_start = unwrapped_i;
    votes = 0; vote_sum = 0.0; vote_zero = 0.0;
    clear_words();
  endtask

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  always @(negedge clk_1g) begin
    real mean_error, sigma, p_error, t_hi, t_lo;
    logic [15:0] x;
    if (counting && valid_q && (!locked_only || status_q[4])) begin
      x = decision_word(0) ^ decision_word(1);
      for (int s = 0; s < 16; s++) begin
        bits++;
        if (x[s] != expected_q[s] || (decision_word(0)[s] && !decision_word(1)[s])) begin
          errors++;
          last_error_ps = now_qq;
        end
        if (decision_word(0)[s] && !decision_word(1)[s]) impossible++;
        if (have_symbol && symbol_q[s] != last_symbol + 1) slips++;
        last_symbol = symbol_q[s];
        have_symbol = 1;
      end
      // phase detector seen by the model: late agrees with w[n] on middle symbols
      for (int s = 0; s < 16; s++)
        if (level_q[s] == 0) begin
          votes++;
          vote_sum += (decision_word(2)[s] == rising_q[s]) ? 1.0 : -1.0;
          if (estimate) vote_zero += ((clean_q[s] > 0.0) == rising_q[s]) ? 1.0 : -1.0;
        end
      mean_error = 0.0;
      for (int s = 0; s < 16; s++) mean_error += phase_error_q[s] / 16.0;
      cycles++;
      sum_error += mean_error / CODE_PS;
      if (magnitude(mean_error) < CODE_PS) inside_code++;
      if (magnitude(mean_error) / CODE_PS > worst_error) worst_error = magnitude(mean_error) / CODE_PS;

      state_cycles[status_q[3:0]]++;
      if (magnitude(mean_error) < CODE_PS) state_inside[status_q[3:0]]++;
      if (magnitude(mean_error) / CODE_PS > state_worst[status_q[3:0]]) state_worst[status_q[3:0]] = magnitude(mean_error) / CODE_PS;

      if (trace) begin
        real worst_p, cycle_p;
        worst_p = 0.0;
        cycle_p = 0.0;
        for (int s = 0; s < 16; s++) begin
          t_hi = threshold_mv[s % 4];
          t_lo = threshold_mv[4 + s % 4];
          sigma = $sqrt(noise_mv * noise_mv + slope_q[s] * slope_q[s] * rj_ps * rj_ps);
          if (level_q[s] > 0) p_error = q_function((clean_q[s] - t_hi) / sigma);
          else if (level_q[s] < 0) p_error = q_function((t_lo - clean_q[s]) / sigma);
          else p_error = q_function((t_hi - clean_q[s]) / sigma) + q_function((clean_q[s] - t_lo) / sigma);
          cycle_p += p_error;
          if (p_error > worst_p) worst_p = p_error;
        end
        $display("trace t_ns=%.1f sj_ui=%.4f error_codes=%.3f code=%0d acc=%0d integral=%0d count=%0d sum=%0d norm=%0d p=%.3e worst_p=%.3e",
                 now_qq / 1000.0,
                 sj_uipp / 2.0 * $sin(6.283185307179586 * sj_hz * now_qq * 1.0e-12), mean_error / CODE_PS,
                 unwrapped_i, dut.u_cdr.acc, dut.u_cdr.integral, dut.u_cdr.vote_count, dut.u_cdr.vote_sum,
                 dut.u_cdr.norm, cycle_p / 16.0, worst_p);
      end
      if (estimate) begin
        for (int s = 0; s < 16; s++) begin
          t_hi = threshold_mv[s % 4];
          t_lo = threshold_mv[4 + s % 4];
          sigma = $sqrt(noise_mv * noise_mv + slope_q[s] * slope_q[s] * rj_ps * rj_ps);
          if (level_q[s] > 0) p_error = q_function((clean_q[s] - t_hi) / sigma);
          else if (level_q[s] < 0) p_error = q_function((t_lo - clean_q[s]) / sigma);
          else p_error = q_function((t_hi - clean_q[s]) / sigma) + q_function((clean_q[s] - t_lo) / sigma);
          probability += p_error;
          probability_count++;
        end
      end
    end else if (counting && wake_mode && !valid_q) begin
      skipped++;
      last_error_ps = now_qq;
    end
    if (counting) record_samples();
  end

  // timeline of codes, state, votes and errors; it keeps its own counts so that it changes no other record
  int timeline_every = 0, timeline_left = 0;
  logic [3:0] timeline_state;
  longint timeline_bits, timeline_errors, timeline_skipped, timeline_votes;
  longint timeline_vote_sum;

  task automatic start_timeline(int every);
    timeline_every = every;
    timeline_left = every;
    timeline_state = status_q[3:0];
    timeline_bits = 0; timeline_errors = 0; timeline_skipped = 0; timeline_votes = 0; timeline_vote_sum = 0;
  endtask

  function automatic void mark(string event_name);
    if (timeline_every > 0) $display("mark event=%s t_ns=%.3f state=%0d", event_name, now_ps / 1000.0, status_q[3:0]);
  endfunction

  always @(negedge clk_1g) begin
    logic [15:0] x;
    if (timeline_every > 0) begin
      if (status_q[3:0] != timeline_state) begin
        timeline_state = status_q[3:0];
        $display("mark event=state t_ns=%.3f state=%0d", now_qq / 1000.0, timeline_state);
      end
      if (valid_q) begin
        x = decision_word(0) ^ decision_word(1);
        for (int s = 0; s < 16; s++) begin
          timeline_bits++;
          if (x[s] != expected_q[s] || (decision_word(0)[s] && !decision_word(1)[s])) timeline_errors++;
          if (level_q[s] == 0) begin
            timeline_votes++;
            timeline_vote_sum += (decision_word(2)[s] == rising_q[s]) ? 1 : -1;
          end
        end
      end else timeline_skipped++;
      timeline_left--;
      if (timeline_left == 0) begin
        $write("timeline t_ns=%.3f state=%0d trained=%0d failed=%0d slicers=%0d ctle=%0d code_i=%0d unwrapped=%0d",
               now_qq / 1000.0, status_q[3:0], trained, failed, slicer_en && clk_en, ctle_code, code_i, unwrapped_i);
        $write(" hi=%0d,%0d,%0d,%0d", thr_hi[7:0], thr_hi[15:8], thr_hi[23:16], thr_hi[31:24]);
        $write(" lo=%0d,%0d,%0d,%0d", thr_lo[7:0], thr_lo[15:8], thr_lo[23:16], thr_lo[31:24]);
        $write(" err=%0d,%0d,%0d,%0d", thr_err[7:0], thr_err[15:8], thr_err[23:16], thr_err[31:24]);
        $display(" votes=%0d vote_sum=%0d bits=%0d errors=%0d skipped=%0d", timeline_votes, timeline_vote_sum,
                 timeline_bits, timeline_errors, timeline_skipped);
        timeline_votes = 0;
        timeline_vote_sum = 0;
        timeline_left = timeline_every;
      end
    end
  end

  function automatic logic [15:0] decision_word(int kind);
    logic [15:0] word;
    for (int j = 0; j < 4; j++)
      for (int p = 0; p < 4; p++) word[4 * j + p] = decision[4 * kind + p][j];
    return word;
  endfunction

  // assertions: lock, code range, wake order
  int since_slicers = 0, since_off = 0;
  logic clk_en_q = 0, slicer_en_q = 0, idle_seen = 0;
  int last_code = 0;

  // The loop's last step before idle leaves the logic on the edge that gates the slicers and
  // reaches code_i through the interpolator model's register, so a move is a fault only once
  // CODE_LATENCY cycles of clk_1g have passed with the slicers off.
  always @(posedge clk_1g) begin
    clk_en_q <= clk_en;
    slicer_en_q <= slicer_en;
    last_code <= code_i;
    if (rst_n && clk_en_q && !clk_en) idle_seen <= 1;
    since_slicers <= (slicer_en && clk_en) ? since_slicers + 1 : 0;
    since_off <= slicer_en ? 0 : since_off + 1;
    if (rst_n && idle_seen && slicer_en && !slicer_en_q && !clk_en_q) begin
      wake_violations++;
      $display("assertion: slicer_en rose before clk_en at %0t", $time);
    end
    if (rst_n && idle_seen && code_i != last_code) begin
      if (!slicer_en && since_off >= CODE_LATENCY) begin
        wake_violations++;
        $display("assertion: interpolator code moved while the slicers were off, at %0t", $time);
      end else if (slicer_en && since_slicers < REFILL) begin
        wake_violations++;
        $display("assertion: interpolator code moved %0d cycles after the slicers woke, at %0t", since_slicers, $time);
      end
    end
  end

  always @(negedge clk_1g) begin
    if (trained && valid_q && !wake_mode) begin
      real mean_error;
      mean_error = 0.0;
      for (int s = 0; s < 16; s++) mean_error += phase_error_q[s] / 16.0;
      if (magnitude(mean_error) > 8.0 * CODE_PS) begin
        if (lock_violations < 5) $display("assertion: lock lost, phase error %.1f codes at %0t", mean_error / CODE_PS, $time);
        lock_violations++;
      end
    end
    if (trained)
      for (int k = 0; k < 12; k++)
        if (full_scale[k]) begin
          if (range_violations < 5) $display("assertion: slicer %0d trained at full scale at %0t", k, $time);
          range_violations++;
        end
  end

  // sample stream history for the word check
  logic history [HISTORY];
  longint stream_count = 0;

  always @(negedge clk_1g) begin
    for (int s = 0; s < 16; s++) history[int'(13'(stream_count + s))] = expected_q[s];
    stream_count += 16;
  end

  longint word_lag;
  int word_state, words_checked, word_errors, word_syncs;

  task automatic clear_words();
    word_state = 0; words_checked = 0; word_errors = 0; word_syncs = 0;
  endtask

  function automatic logic word_matches(logic [31:0] word, longint lag);
    longint start;
    start = stream_count - lag;
    for (int b = 0; b < 32; b++)
      if (history[int'(13'(start + b))] != word[b]) return 0;
    return 1;
  endfunction

  // word alignment: a lag is found once and then held; early misses move it
  always @(negedge clk_500) begin
    if (counting && rx_valid && !wake_mode) begin
      if (word_state < 4) begin
        if (word_state == 0 || !word_matches(rx_data, word_lag)) begin
          word_state = 0;
          for (longint lag = 32; lag < HISTORY / 2; lag++)
            if (word_matches(rx_data, lag)) begin
              word_lag = lag;
              word_state = 1;
              word_syncs++;
              break;
            end
        end else word_state++;
      end else begin
        words_checked++;
        if (!word_matches(rx_data, word_lag)) word_errors++;
      end
    end
  end

  // code history for the mean register
  longint code_history [CODE_HISTORY];
  longint cycle_500 = 0;
  always @(posedge clk_500) begin
    code_history[int'(12'(cycle_500))] = unwrapped_i;
    cycle_500++;
  end

  function automatic int rounded_mean(longint end_cycle);
    longint sum, reference, mean;
    sum = 0;
    reference = code_history[int'(12'(end_cycle - 1000))];
    for (longint c = end_cycle - 1000; c < end_cycle; c++) sum += code_history[int'(12'(c))] - reference;
    mean = sum + 500;
    mean = (mean >= 0) ? mean / 1000 : -((-mean + 999) / 1000);
    return int'(((reference + mean) % 64 + 64) % 64);
  endfunction

  // centre of each data slicer from the clean sampled levels
  real top_samples [4][$], middle_samples [4][$], bottom_samples [4][$];
  logic collect = 0;
  localparam int COLLECT = 2000;

  function automatic void record_samples();
    if (!(collect && valid_q && estimate)) return;
    for (int s = 0; s < 16; s++) begin
      if (level_q[s] > 0 && top_samples[s % 4].size() < COLLECT) top_samples[s % 4].push_back(clean_q[s]);
      if (level_q[s] == 0 && middle_samples[s % 4].size() < COLLECT) middle_samples[s % 4].push_back(clean_q[s]);
      if (level_q[s] < 0 && bottom_samples[s % 4].size() < COLLECT) bottom_samples[s % 4].push_back(clean_q[s]);
    end
  endfunction

  function automatic real median(real values [$]);
    real sorted [$];
    sorted = values;
    sorted.sort();
    if (sorted.size() == 0) return 0.0;
    return (sorted[(sorted.size() - 1) / 2] + sorted[sorted.size() / 2]) / 2.0;
  endfunction

  // register master on clk_500
  logic master_busy = 0;

  always @(negedge clk_500) if (!master_busy) status_q <= reg_rdata;

  task automatic reg_write(int address, int data);
    master_busy = 1;
    @(negedge clk_500);
    reg_addr = 6'(address);
    reg_wdata = 16'(data);
    reg_we = 1;
    @(negedge clk_500);
    reg_we = 0;
    reg_addr = 6'(STATUS);
    @(negedge clk_500);
    master_busy = 0;
  endtask

  task automatic reg_read(int address, output int data);
    master_busy = 1;
    @(negedge clk_500);
    reg_addr = 6'(address);
    @(negedge clk_500);
    @(negedge clk_500);
    data = int'(reg_rdata);
    reg_addr = 6'(STATUS);
    @(negedge clk_500);
    master_busy = 0;
  endtask

  // script commands
  logic [2:0] ctrl_flags = 0;

  task automatic run_cycles(int count);
    repeat (count) @(posedge clk_500);
  endtask

  task automatic print_statistics(string name);
    $display("%s bits=%0d errors=%0d impossible=%0d slips=%0d cycles=%0d within_pct=%.4f worst_codes=%.3f mean_codes=%.3f prob=%.4e words=%0d word_errors=%0d word_syncs=%0d last_error_ns=%.1f skipped=%0d travel=%0d vote=%.4f vote_zero=%.4f lock_violations=%0d range_violations=%0d wake_violations=%0d step_violations=%0d therm_violations=%0d trained=%0d failed=%0d status=%0d",
             name, bits, errors, impossible, slips, cycles, cycles > 0 ? 100.0 * real'(inside_code) / real'(cycles) : 0.0,
             worst_error, cycles > 0 ? sum_error / real'(cycles) : 0.0,
             probability_count > 0 ? probability / real'(probability_count) : 0.0, words_checked, word_errors, word_syncs,
             last_error_ps < 0 ? -1.0 : (last_error_ps - start_ps) / 1000.0, skipped, unwrapped_i - travel_start,
             votes > 0 ? vote_sum / real'(votes) : 0.0, votes > 0 ? vote_zero / real'(votes) : 0.0, lock_violations, range_violations,
             wake_violations, step_violations, therm_violations, trained, failed, status_q);
  endtask

  // phase error by sequencer state, from the polled status register
  task automatic print_states(string name);
    for (int i = 0; i < 16; i++)
      if (state_cycles[i] > 0)
        $display("%s state=%0d cycles=%0d within_pct=%.4f worst_codes=%.3f", name, i, state_cycles[i],
                 100.0 * real'(state_inside[i]) / real'(state_cycles[i]), state_worst[i]);
  endtask

  task automatic print_codes();
    int mean;
    reg_read(9, mean);
    $write("codes ctle=%0d code_i=%0d code_q=%0d mean=%0d", ctle_code, code_i, code_q, mean & 63);
    $write(" hi=%0d,%0d,%0d,%0d", thr_hi[7:0], thr_hi[15:8], thr_hi[23:16], thr_hi[31:24]);
    $write(" lo=%0d,%0d,%0d,%0d", thr_lo[7:0], thr_lo[15:8], thr_lo[23:16], thr_lo[31:24]);
    $write(" err=%0d,%0d,%0d,%0d", thr_err[7:0], thr_err[15:8], thr_err[23:16], thr_err[31:24]);
    $write(" hi_mv=%.2f,%.2f,%.2f,%.2f", threshold_mv[0], threshold_mv[1], threshold_mv[2], threshold_mv[3]);
    $write(" lo_mv=%.2f,%.2f,%.2f,%.2f", threshold_mv[4], threshold_mv[5], threshold_mv[6], threshold_mv[7]);
    $display(" err_mv=%.2f,%.2f,%.2f,%.2f", threshold_mv[8], threshold_mv[9], threshold_mv[10], threshold_mv[11]);
  endtask

  task automatic train(int limit);
    int spent;
    reg_write(0, 1 | (int'(prbs31) << 2));
    clear_statistics();
    locked_only = 1;
    counting = 1;
    spent = 0;
    while (!(trained || failed) && spent < limit) begin
      @(posedge clk_500);
      spent++;
    end
    counting = 0;
    locked_only = 0;
    repeat (4) @(posedge clk_500);
    print_statistics($sformatf("train spent=%0d cause=%0d", spent, (int'(status_q) >> 8) & 15));
    print_states("phase");
  endtask

  task automatic measured_run(string name, int count);
    clear_statistics();
    start_ps = now_qq;
    counting = 1;
    run_cycles(count);
    counting = 0;
    print_statistics(name);
  endtask

  // One trial pools three seed offsets, each from a fresh training, so that no seed inherits the state a
  // previous one left. A few rare samples set one seed's mean, which moved by orders of magnitude from
  // seed to seed. The amplitude ramps up over whole cycles because a sinusoid switched on at full
  // amplitude steps the phase by up to half its peak-to-peak and slips a loop that would track it in
  // steady state.
  localparam int JITTER_SEEDS = 3;

  task automatic jitter_trial(real frequency, real amplitude, int ramp, int settle, int measure, output logic pass);
    longint ramp_errors, ramp_slips, total_bits, total_errors, total_slips, total_count, most;
    real total_probability, mean;
    string estimates;
    logic healthy;
    int seeds;
    ramp_errors = 0; ramp_slips = 0; total_bits = 0; total_errors = 0; total_slips = 0; total_count = 0;
    total_probability = 0.0;
    estimates = "";
    healthy = 1;
    seeds = 0;
    for (int k = 0; k < JITTER_SEEDS; k++) begin
      seed_offset = longint'(k);
      sj_uipp = 0.0;
      estimate = 0;
      train(TRAIN_LIMIT);
      run_cycles(AFTER_TRAINING);
      sj_hz = frequency;
      clear_statistics();
      counting = 1;
      for (int c = 1; c <= ramp; c++) begin
        @(posedge clk_500);
        sj_uipp = amplitude * real'(c) / real'(ramp);
      end
      // the estimate takes the clean level a cycle late, so it is switched on while settling
      estimate = 1;
      run_cycles(settle);
      counting = 0;
      ramp_errors += errors;
      ramp_slips += slips;
      measured_run($sformatf("trial_seed frequency=%.4g amplitude=%.4f offset=%0d ramp_errors=%0d ramp_slips=%0d", frequency,
                             amplitude, k, errors, slips), measure);
      estimate = 0;
      sj_uipp = 0.0;
      seeds++;
      total_bits += bits;
      total_errors += errors;
      total_slips += slips;
      total_probability += probability;
      total_count += probability_count;
      healthy &= trained && !failed;
      estimates = {estimates, (k > 0) ? "," : "", $sformatf("%.3e", probability_count > 0 ? probability / real'(probability_count) : 1.0)};

      // stop once the remaining seeds cannot pass the trial: 16 samples a cycle of clk_1g bound their count
      most = total_count + longint'(JITTER_SEEDS - 1 - k) * 32 * longint'(measure + 1);
      if (total_errors + total_slips + ramp_errors + ramp_slips > 0 || !healthy || total_probability >= 1.0e-12 * real'(most))
        break;
    end
    seed_offset = 0;
    mean = total_count > 0 ? total_probability / real'(total_count) : 1.0;
    pass = seeds == JITTER_SEEDS && mean < 1.0e-12 && total_errors == 0 && total_slips == 0 && ramp_errors == 0 &&
           ramp_slips == 0 && healthy;
    $display("trial frequency=%.4g amplitude=%.4f seeds=%0d bits=%0d errors=%0d slips=%0d ramp_errors=%0d ramp_slips=%0d prob=%.4e seed_prob=%s trained=%0d pass=%0d",
             frequency, amplitude, seeds, total_bits, total_errors, total_slips, ramp_errors, ramp_slips, mean, estimates,
             healthy, pass);
  endtask

  task automatic jitter_tolerance(real frequency, real low, real high, int steps, int ramp, int settle, int measure);
    real amplitude;
    logic pass;
    jitter_trial(frequency, low, ramp, settle, measure, pass);
    if (!pass) begin
      high = low;
      low = 0.0;
    end else
      for (int step = 0; step < steps; step++) begin
        amplitude = $sqrt(low * high);
        jitter_trial(frequency, amplitude, ramp, settle, measure, pass);
        if (pass) low = amplitude;
        else high = amplitude;
      end
    $display("jtol frequency=%.4g uipp=%.4f failed_at=%.4f", frequency, low, high);
  endtask

  task automatic print_centres(int count);
    real step_mv;
    for (int p = 0; p < 4; p++) begin
      top_samples[p].delete();
      middle_samples[p].delete();
      bottom_samples[p].delete();
    end
    estimate = 1;
    collect = 1;
    measured_run("centring", count);
    collect = 0;
    estimate = 0;
    for (int p = 0; p < 4; p++) begin
      real top, middle, bottom;
      top = median(top_samples[p]);
      middle = median(middle_samples[p]);
      bottom = median(bottom_samples[p]);
      $write("centre phase=%0d hi_mv=%.2f hi_centre_mv=%.2f lo_mv=%.2f lo_centre_mv=%.2f",
             p, threshold_mv[p], (top + middle) / 2.0, threshold_mv[4 + p], (middle + bottom) / 2.0);
      $display(" top_mv=%.2f middle_mv=%.2f bottom_mv=%.2f samples=%0d,%0d,%0d", top, middle, bottom,
               top_samples[p].size(), middle_samples[p].size(), bottom_samples[p].size());
    end
  endtask

  task automatic set_knob(string name, real value);
    if (name == "ppm") ppm = value;
    else if (name == "sj_uipp") sj_uipp = value;
    else if (name == "sj_hz") sj_hz = value;
    else if (name == "phase_ps") phase_ps = value;
    else if (name == "noise_mv") noise_mv = value;
    else if (name == "closed_noise_mv") closed_noise_mv = value;
    else if (name == "rj_ui") rj_ui = value;
    else if (name == "tx_on") tx_on = (value != 0.0);
    else if (name == "prbs31") prbs31 = (value != 0.0);
    else if (name == "estimate") estimate = (value != 0.0);
    else if (name == "trace") trace = (value != 0.0);
    else $fatal(1, "model_bench: unknown knob %s", name);
  endtask

  initial begin
    string path, command, name;
    int fd, count, address, data, index;
    real value, target;

    if (!$value$plusargs("script=%s", path)) $fatal(1, "model_bench: no +script=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_bench: cannot open %s", path);
    clear_statistics();

    // reset falls after time 0, since a level held from time 0 gives the asynchronous resets no
    // edge and leaves the clk_500 flip-flops at their power-up values; held for 64 cycles of clk_1g
    #100 rst_n = 0;
    repeat (64) @(posedge clk_1g);
    @(negedge clk_1g);
    rst_n = 1;
    repeat (8) @(posedge clk_1g);

    while ($fscanf(fd, "%s", command) == 1) begin
      if (command.substr(0, 0) == "#") void'($fgets(command, fd));
      else if (command == "knob") begin
        void'($fscanf(fd, "%s %f", name, value));
        set_knob(name, value);
      end else if (command == "scale") begin
        void'($fscanf(fd, "%d %f", index, value));
        scale[index] = value;
      end else if (command == "close") begin
        void'($fscanf(fd, "%d", index));
        closed[index] = 1;
      end else if (command == "offset") begin
        void'($fscanf(fd, "%d %f", index, value));
        extra_offset[index] = value;
      end else if (command == "write") begin
        void'($fscanf(fd, "%d %d", address, data));
        reg_write(address, data);
      end else if (command == "read") begin
        void'($fscanf(fd, "%d", address));
        reg_read(address, data);
        $display("read address=%0d value=%0d", address, data);
      end else if (command == "train") begin
        void'($fscanf(fd, "%d", count));
        mark("train");
        train(count);
      end else if (command == "idle") begin
        mark("idle");
        reg_write(0, 2 | (int'(prbs31) << 2));
      end else if (command == "wake") begin
        void'($fscanf(fd, "%d", count));
        clear_statistics();
        start_ps = now_ps;
        mark("wake");
        wake_mode = 1;
        counting = 1;
        reg_write(0, int'(prbs31) << 2);
        run_cycles(count);
        counting = 0;
        wake_mode = 0;
        print_statistics("wake");
      end else if (command == "run") begin
        void'($fscanf(fd, "%d", count));
        measured_run("run", count);
      end else if (command == "wait") begin
        void'($fscanf(fd, "%d", count));
        run_cycles(count);
      end else if (command == "drift") begin
        void'($fscanf(fd, "%f %d", target, count));
        value = phase_ps;
        for (int c = 1; c <= count; c++) begin
          @(posedge clk_500);
          phase_ps = value + target * real'(c) / real'(count);
        end
      end else if (command == "mean") begin
        int blocks, fresh;
        longint at;
        string models;

        // the register holds the mean of the last whole block, so the check waits for a new one
        reg_read(9, data);
        blocks = data >> 8;
        fresh = blocks;
        while (fresh == blocks) begin
          reg_read(9, data);
          fresh = data >> 8;
        end
        at = cycle_500;
        models = $sformatf("%0d", rounded_mean(at - 10));
        for (longint d = -9; d <= 0; d++) models = {models, ",", $sformatf("%0d", rounded_mean(at + d))};
        $display("mean register=%0d model=%s", data & 63, models);
      end else if (command == "hold") begin
        reg_read(9, data);
        reg_write(33, 32768 | (data & 63));
      end else if (command == "timeline") begin
        void'($fscanf(fd, "%d", count));
        start_timeline(count);
      end else if (command == "codes") print_codes();
      else if (command == "centres") begin
        void'($fscanf(fd, "%d", count));
        print_centres(count);
      end else if (command == "jtol") begin
        real frequency, low, high;
        int steps, ramp, settle, measure;
        void'($fscanf(fd, "%f %f %f %d %d %d %d", frequency, low, high, steps, ramp, settle, measure));
        jitter_tolerance(frequency, low, high, steps, ramp, settle, measure);
      end else $fatal(1, "model_bench: unknown command %s", command);
    end
    $display("done cycles=%0d", cycle_500);
    $finish;
  end

endmodule
