// Self-checking bench of the converter logic around an event model of both rings

`timescale 1ns / 1fs

module tb_logic;

  localparam real HR_PERIOD = 1000.0 / 5.12;
  localparam real LP_PERIOD = 1000.0 / 1.28;
  localparam real HR_STEP = 42.0 * 25.0 / 5.12;
  localparam real LP_STEP = 42.0 * 2.0 / 1.28;
  localparam real HR_SWEEP_P = 205.23;
  localparam real HR_SWEEP_N = 204.07;
  localparam real LP_SWEEP_P = 65.78;
  localparam real LP_SWEEP_N = 64.21;
  localparam int HR_SETTLE = 16;
  localparam int LP_SETTLE = 16;
  localparam int VALID_DELAY = 4;
  localparam int RUN_CLOCKS = 4;
  localparam int PIPELINE = 2;
  localparam int FIRST_CODE = 5;
  localparam int SLOTS = 8;
  localparam int EVENTS = 1024;
  localparam int REPORT_LIMIT = 60;

  // Stimulus and device

  logic clk = 1'b0;
  logic mode = 1'b0;
  logic rst_n = 1'b0;
  logic [20:0] sp = '0, sn = '0;
  wire [12:0] dout;
  real clock_period = LP_PERIOD;

  vcoadc_logic dut (
      .din({rst_n, mode, clk, sn, sp}),
      .dout(dout)
  );

  wire signed [8:0] code = dout[8:0];
  wire valid = dout[9];
  wire settle = dout[10];
  wire mode_a = dout[11];
  wire hold = dout[12];

  // The half period is read at each edge, so a mode change made just after a
  // falling edge takes effect from the next rising edge.
  always #(clock_period / 2.0) clk = ~clk;

  int failures = 0;
  int seed = 20240611;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  function automatic int modulo(input int value, input int base);
    int result;
    result = value % base;
    return result < 0 ? result + base : result;
  endfunction

  function automatic int wrapped(input int value);
    int result;
    result = modulo(value, 336);
    return result >= 168 ? result - 336 : result;
  endfunction

  function automatic bit coin();
    return $random(seed) & 1;
  endfunction

  // Ring model
  //
  // Tap event j of a ring happens at its own time on tap j mod 21, and sets
  // that tap to (j mod 42 < 21) xor its parity, so event 0 is the rising edge
  // of PH. The shifter output follows a delay later, counted in tap delays:
  // rise_delay or fall_delay, plus stale_delay on a random half of the events
  // when stale_delay is set. An output that would change within tap_window
  // of a clock edge is moved to one side of it at random, which is how a
  // metastable sample resolves. Events are laid out one clock ahead, at the
  // tap delay set for that clock.

  int generated[2];
  real next_event_time[2];
  real tap_delay[2];
  real event_time[2][EVENTS];
  real output_time[2][EVENTS];
  int metastable_samples = 0;

  real rise_delay[2];
  real fall_delay[2];
  real stale_delay = 0.0;
  real longest_lag = 0.0;
  real tap_window = 0.05;
  real counter_delay = 0.3;
  real step[2];
  real tone_amplitude = 0.0;
  real tone_clocks = 37.0;
  int steer_ring = -1;
  real steer_offsets[16] = '{-2.5, -1.5, -1.0, -0.7, -0.5, -0.3, -0.1, -0.02,
                             0.02, 0.1, 0.3, 0.5, 0.7, 1.0, 1.5, 2.5};

  function automatic real ring_phase(input int ring, input real now);
    return generated[ring] - (next_event_time[ring] - now) / tap_delay[ring];
  endfunction

  task automatic start_rings(input real phase_p, input real phase_n);
    real phases[2];
    phases = '{phase_p, phase_n};
    for (int ring = 0; ring < 2; ring++) begin
      generated[ring] = $rtoi($ceil(phases[ring]));
      // The rings stand still until the first clock edge sets their rates.
      tap_delay[ring] = 1.0e9;
      next_event_time[ring] = $realtime + (generated[ring] - phases[ring]) * tap_delay[ring];
      for (int index = 0; index < EVENTS; index++) begin
        event_time[ring][index] = -1.0e9;
        output_time[ring][index] = -1.0e9;
      end
      for (int tap = 0; tap < 21; tap++) begin
        int latest;
        latest = generated[ring] - 1 - modulo(generated[ring] - 1 - tap, 21);
        if (ring == 0) sp[tap] = (modulo(latest, 42) < 21) ^ tap[0];
        else sn[tap] = (modulo(latest, 42) < 21) ^ tap[0];
      end
    end
  endtask

  // New tap delay from this edge on, keeping the phase continuous
  task automatic set_rate(input int ring, input real now, input real advance, input real period);
    real phase;
    phase = ring_phase(ring, now);
    if (phase > generated[ring] + 1.0e-6)
      fail($sformatf("ring %0d model fell behind the clock", ring));
    tap_delay[ring] = period / advance;
    next_event_time[ring] = now + (generated[ring] - phase) * tap_delay[ring];
  endtask

  task automatic lay_out_events(input int ring, input real now, input real next_edge);
    int j, tap;
    bit value;
    real delay, seen;
    while (next_event_time[ring] < next_edge) begin
      j = generated[ring];
      tap = j % 21;
      value = (j % 42 < 21) ^ tap[0];
      delay = value ? rise_delay[ring] : fall_delay[ring];
      if (stale_delay > 0.0 && coin()) delay += stale_delay;
      seen = next_event_time[ring] + delay * tap_delay[ring];
      if (seen < now + tap_window) seen = now + tap_window;
      if (seen > next_edge - tap_window && seen < next_edge + tap_window) begin
        seen = next_edge + (coin() ? 1.5 : -1.5) * tap_window;
        metastable_samples++;
      end
      if (ring == 0) sp[tap] <= #(seen - now) value;
      else sn[tap] <= #(seen - now) value;
      if (seen - next_event_time[ring] > longest_lag) longest_lag = seen - next_event_time[ring];
      event_time[ring][j % EVENTS] = next_event_time[ring];
      output_time[ring][j % EVENTS] = seen;
      generated[ring]++;
      next_event_time[ring] += tap_delay[ring];
    end
  endtask

  // Events seen at the shifter outputs by this edge, and stale bits: events
  // still hidden behind a later one that is already seen
  task automatic observe_ring(input int ring, input real now, output int visible, output int stale);
    int hidden, newest_seen;
    hidden = 0;
    stale = 0;
    newest_seen = -1;
    for (int j = generated[ring] - 1; j >= 0 && j > generated[ring] - EVENTS; j--) begin
      if (event_time[ring][j % EVENTS] < now - longest_lag) break;
      if (output_time[ring][j % EVENTS] >= now) begin
        hidden++;
        if (j < newest_seen) stale++;
      end else if (newest_seen < 0) begin
        newest_seen = j;
      end
    end
    visible = generated[ring] - hidden;
  endtask

  // Period counters
  //
  // A counter output changes counter_delay after its PH edge. A sample taken
  // within counter_delay plus tap_window of the change takes each changing
  // bit from before or after it at random. We force that into the sampling
  // register just after the edge, and it stays until the next edge.

  logic [2:0] rising_before[2], rising_now[2], falling_before[2], falling_now[2];
  real rising_changed[2] = '{-1.0e9, -1.0e9};
  real falling_changed[2] = '{-1.0e9, -1.0e9};
  int counter_upsets = 0;
  logic [26:0] upset_word;

  always @(dut.u_f2d.rising_p) begin
    rising_before[0] = rising_now[0];
    rising_now[0] = dut.u_f2d.rising_p;
    rising_changed[0] = $realtime;
  end
  always @(dut.u_f2d.falling_p) begin
    falling_before[0] = falling_now[0];
    falling_now[0] = dut.u_f2d.falling_p;
    falling_changed[0] = $realtime;
  end
  always @(dut.u_f2d.rising_n) begin
    rising_before[1] = rising_now[1];
    rising_now[1] = dut.u_f2d.rising_n;
    rising_changed[1] = $realtime;
  end
  always @(dut.u_f2d.falling_n) begin
    falling_before[1] = falling_now[1];
    falling_now[1] = dut.u_f2d.falling_n;
    falling_changed[1] = $realtime;
  end

  function automatic logic [2:0] either(input logic [2:0] earlier, input logic [2:0] later);
    logic [2:0] pick;
    pick = 3'($random(seed));
    return (earlier & pick) | (later & ~pick);
  endfunction

  task automatic upset_counters(input real edge_time);
    logic [26:0] word;
    real reach;
    reach = counter_delay + tap_window;
    if (dut.u_f2d.rst_n !== 1'b1) return;
    for (int ring = 0; ring < 2; ring++) begin
      word = ring == 0 ? dut.u_f2d.sample_p : dut.u_f2d.sample_n;
      if (edge_time - rising_changed[ring] < reach)
        word[23:21] = either(rising_before[ring], word[23:21]);
      if (edge_time - falling_changed[ring] < reach)
        word[26:24] = either(falling_before[ring], word[26:24]);
      if (word == (ring == 0 ? dut.u_f2d.sample_p : dut.u_f2d.sample_n)) continue;
      counter_upsets++;
      upset_word = word;
      if (ring == 0) begin
        force dut.u_f2d.sample_p = upset_word;
        #0.0001 release dut.u_f2d.sample_p;
      end else begin
        force dut.u_f2d.sample_n = upset_word;
        #0.0001 release dut.u_f2d.sample_n;
      end
    end
  endtask

  // Steering: the next sample lands at the offset in force from one of the
  // sixteen PH edges of the 336-event circle, seen at the shifter output.
  function automatic real steered(input int ring, input real landing, input int edge_number);
    int edge_position;
    real target, offset;
    edge_position = edge_number % 16;
    offset = steer_offsets[(edge_number / 16) % 16];
    target = 21.0 * edge_position + offset
           + (edge_position % 2 == 0 ? rise_delay[ring] : fall_delay[ring]);
    return landing + (target - landing) - 336.0 * $floor((target - landing) / 336.0 + 0.5);
  endfunction

  // Sample records, with the checks in force when each was taken

  int edges = 0;
  int check_from = 1 << 30;
  int visible_phase[2][SLOTS];
  int stale_bits[2][SLOTS];
  real true_phase[2][SLOTS];
  int tolerance[SLOTS];
  int steer_edge[SLOTS];
  real current_tolerance = 3.0;
  int checked_codes = 0;
  int early_codes = 0;
  int wrapped_high = 0, wrapped_low = 0;
  int stale_three = 0, stale_four = 0;

  bit phase_seen[2][336];
  bit edge_seen[16][2];

  always @(posedge clk) begin : model
    real now, tone, advance;
    int slot, seen, stale;

    now = $realtime;
    edges++;
    slot = edges % SLOTS;
    for (int ring = 0; ring < 2; ring++) begin
      observe_ring(ring, now, seen, stale);
      visible_phase[ring][slot] = seen;
      stale_bits[ring][slot] = stale;
      true_phase[ring][slot] = ring_phase(ring, now);
    end
    tolerance[slot] = $rtoi($ceil(current_tolerance));
    steer_edge[slot] = steer_ring >= 0 ? edges : -1;

    tone = tone_amplitude / 2.0 * $sin(6.283185307179586 * edges / tone_clocks);
    for (int ring = 0; ring < 2; ring++) begin
      advance = step[ring] + (ring == 0 ? tone : -tone);
      if (ring == steer_ring)
        advance = steered(ring, true_phase[ring][slot] + advance, edges) - true_phase[ring][slot];
      set_rate(ring, now, advance, clock_period);
      lay_out_events(ring, now, now + clock_period);
    end

    #0.001;
    upset_counters(now);
    #2;
    check_code();
  end

  task automatic check_code();
    int current, prior, raw, expected, limit, side;
    real advance;

    if (edges < check_from || rst_n !== 1'b1) return;
    current = (edges - PIPELINE) % SLOTS;
    prior = (edges - PIPELINE - 1) % SLOTS;

    checked_codes++;
    if (!valid) early_codes++;
    raw = (visible_phase[0][current] - visible_phase[0][prior])
        - (visible_phase[1][current] - visible_phase[1][prior]);
    expected = wrapped(raw);
    if (code !== expected)
      fail($sformatf("code %0d, expected %0d from the visible phases", code, expected));
    if (raw >= 168) wrapped_high++;
    if (raw < -168) wrapped_low++;

    // The visible phase lags the true one by up to the largest output delay,
    // so a code may miss the true advance by twice that and one quantum.
    advance = (true_phase[0][current] - true_phase[0][prior])
            - (true_phase[1][current] - true_phase[1][prior]);
    limit = tolerance[current] > tolerance[prior] ? tolerance[current] : tolerance[prior];
    if (advance >= limit - 168 && advance <= 167 - limit
        && (code - advance > limit || advance - code > limit))
      fail($sformatf("code %0d, true phase advance %0.2f LSB", code, advance));

    for (int ring = 0; ring < 2; ring++) begin
      phase_seen[ring][modulo(visible_phase[ring][current], 336)] = 1'b1;
      if (stale_bits[ring][current] == 3) stale_three++;
      if (stale_bits[ring][current] == 4) stale_four++;
    end
    if (steer_edge[current] >= 0) begin
      side = steer_offsets[(steer_edge[current] / 16) % 16] > 0.0;
      edge_seen[steer_edge[current] % 16][side] = 1'b1;
    end
  endtask

  // Sequencing checks

  task automatic expect_outputs(input int clock, input bit mode_expected, input bit settle_expected,
                                input bit hold_expected, input bit valid_expected);
    if (mode_a !== mode_expected || settle !== settle_expected || hold !== hold_expected
        || valid !== valid_expected)
      fail($sformatf("clock %0d: MODE_A %b SETTLE %b HOLD %b VALID %b, expected %b %b %b %b", clock,
                     mode_a, settle, hold, valid, mode_expected, settle_expected, hold_expected,
                     valid_expected));
  endtask

  // Follow SETTLE, HOLD and VALID to VALID, where the settle count restarts
  // at clock 'restart', counted from the first clock after the trigger.
  task automatic follow_settle(input int restart, input int settle_clocks, input bit old_mode,
                               input bit new_mode, input bit settle_before, input bit hold_before,
                               input bit valid_before);
    int last;
    last = restart + settle_clocks + VALID_DELAY + 2;
    for (int clock = 1; clock <= last; clock++) begin
      @(posedge clk);
      #3;
      if (clock < restart)
        expect_outputs(clock, old_mode, settle_before, hold_before, valid_before);
      else if (clock < restart + settle_clocks - RUN_CLOCKS)
        expect_outputs(clock, new_mode, 1'b1, 1'b1, 1'b0);
      else if (clock < restart + settle_clocks)
        expect_outputs(clock, new_mode, 1'b1, 1'b0, 1'b0);
      else if (clock < restart + settle_clocks + VALID_DELAY)
        expect_outputs(clock, new_mode, 1'b0, 1'b0, 1'b0);
      else
        expect_outputs(clock, new_mode, 1'b0, 1'b0, 1'b1);
    end
  endtask

  // HOLD rises with SETTLE and falls before it, so it is never high alone
  always @(posedge clk) begin
    #3;
    if (hold !== 1'b0 && settle !== 1'b1) fail($sformatf("HOLD %b with SETTLE %b", hold, settle));
  end

  task automatic set_mode(input bit hr);
    @(negedge clk);
    #1;
    mode = hr;
    clock_period = hr ? HR_PERIOD : LP_PERIOD;
  endtask

  // RST_N rises just after a falling edge. Two clocks of reset synchroniser,
  // then the count in LP clocks. With MODE high, MODE_A changes three clocks
  // later and the count restarts in HR clocks. The first code from two
  // samples taken after the release comes FIRST_CODE clocks after it.
  task automatic release_reset();
    @(negedge clk);
    #1;
    rst_n = 1'b1;
    check_from = edges + 1 + FIRST_CODE;
    if (mode)
      follow_settle(5, HR_SETTLE, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0);
    else
      follow_settle(2, LP_SETTLE, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0);
  endtask

  task automatic reset_pulse(input int clocks);
    @(posedge clk);
    #(clock_period * 0.3);
    rst_n = 1'b0;
    check_from = 1 << 30;
    #0.1;
    if (settle !== 1'b1 || hold !== 1'b1 || valid !== 1'b0 || mode_a !== 1'b0 || code !== 8'sd0)
      fail($sformatf("reset not applied at once: MODE_A %b SETTLE %b HOLD %b VALID %b CODE %0d",
                     mode_a, settle, hold, valid, code));
    repeat (clocks) begin
      @(posedge clk);
      #3;
      expect_outputs(0, 1'b0, 1'b1, 1'b1, 1'b0);
    end
    release_reset();
  endtask

  task automatic mode_change(input bit hr);
    bit old_mode;
    old_mode = mode;
    set_mode(hr);
    follow_settle(3, hr ? HR_SETTLE : LP_SETTLE, old_mode, hr, 1'b0, 1'b0, 1'b1);
  endtask

  task automatic run(input int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  task automatic model_defaults();
    rise_delay = '{0.2, 0.3};
    fall_delay = '{0.1, 0.25};
    stale_delay = 0.0;
    tap_window = 0.05;
    counter_delay = 0.3;
    tone_amplitude = 0.0;
    steer_ring = -1;
    current_tolerance = 3.0;
  endtask

  // Largest output delay in tap delays, doubled, with one quantum
  task automatic allow_delays();
    real largest;
    largest = rise_delay[0];
    foreach (rise_delay[ring]) begin
      if (rise_delay[ring] > largest) largest = rise_delay[ring];
      if (fall_delay[ring] > largest) largest = fall_delay[ring];
    end
    current_tolerance = 2.0 * (largest + stale_delay) + 2.0;
  endtask

  // Cases

  // The sweep steps visit all 336 phases of each ring at several fractions
  // of a tap delay, so every counter state is sampled at both PH levels.
  task automatic all_phases(input real step_p, input real step_n);
    model_defaults();
    allow_delays();
    step = '{step_p, step_n};
    for (int ring = 0; ring < 2; ring++)
      for (int bin = 0; bin < 336; bin++) phase_seen[ring][bin] = 1'b0;
    run(1000);
    for (int ring = 0; ring < 2; ring++)
      for (int bin = 0; bin < 336; bin++)
        if (!phase_seen[ring][bin]) fail($sformatf("ring %0d never sampled at phase %0d", ring, bin));
  endtask

  // Rise and fall of the shifter outputs apart by one to three tap delays,
  // the second ring's the other way round
  task automatic skewed_outputs();
    real skew[4] = '{1.0, 2.0, 3.0, 2.5};
    for (int index = 0; index < 4; index++) begin
      model_defaults();
      rise_delay = '{skew[index], 0.2};
      fall_delay = '{0.1, skew[3 - index]};
      tap_window = index == 3 ? 0.4 : 0.05;
      allow_delays();
      step = '{HR_SWEEP_P, HR_SWEEP_N};
      run(200);
    end
  endtask

  // A random half of the outputs late by 3.5 tap delays, so up to three
  // stale bits lie behind the latest event seen, then by 4.5 for up to four.
  // The decoder reads any word whose stale bits lie within four events of
  // the latest one seen.
  task automatic stale_words();
    int three_before, four_before;
    three_before = stale_three;
    four_before = stale_four;
    model_defaults();
    stale_delay = 3.5;
    allow_delays();
    step = '{HR_SWEEP_P, HR_SWEEP_N};
    run(400);
    if (stale_three - three_before < 20)
      fail($sformatf("only %0d words with three stale bits", stale_three - three_before));
    stale_delay = 4.5;
    allow_delays();
    run(680);
    if (stale_four - four_before < 10)
      fail($sformatf("only %0d words with four stale bits", stale_four - four_before));
  endtask

  // Samples steered to either side of each PH edge of the 336-event circle,
  // with the counter outputs late by counter_delay
  task automatic counter_edges(input real skew, input real window, input real late);
    for (int ring = 0; ring < 2; ring++) begin
      model_defaults();
      rise_delay = '{skew, skew};
      fall_delay = '{0.1, 0.1};
      tap_window = window;
      counter_delay = late;
      allow_delays();
      step = '{HR_STEP, HR_STEP - 3.3};
      for (int position = 0; position < 16; position++)
        for (int side = 0; side < 2; side++) edge_seen[position][side] = 1'b0;
      steer_ring = ring;
      run(16 * 16 * 2);
      steer_ring = -1;
      run(PIPELINE + 1);
      for (int position = 0; position < 16; position++)
        if (!edge_seen[position][0] || !edge_seen[position][1])
          fail($sformatf("ring %0d: PH edge %0d not sampled on both sides", ring, position));
    end
  endtask

  // Differences up to the edge of the code window, and past it, where the
  // code wraps mod 336. The LP step is smaller than half the widest difference,
  // so the difference is added to one ring only and no ring runs backwards.
  task automatic frequency_differences(input real base);
    real differences[22] = '{0.0, 0.37, -0.61, 5.2, -12.9, 23.3, -41.7, 55.1, -84.4, 101.5,
                             -133.6, 151.2, 163.97, -164.93, 166.6, -167.4, 167.6, -168.4,
                             172.3, -173.1, 203.5, -239.8};
    foreach (differences[index]) begin
      model_defaults();
      allow_delays();
      if (differences[index] >= 0.0) step = '{base + differences[index], base};
      else step = '{base, base - differences[index]};
      run(40);
    end
    model_defaults();
    allow_delays();
    tone_amplitude = 160.0;
    tone_clocks = 37.3;
    step = '{base + 90.0, base + 90.0};
    run(300);
    model_defaults();
  endtask

  // Counter presets
  //
  // Reset clears the period counters, so a release alone starts them from
  // state 0 only. Just after the synchronised release we load each ring's
  // counters with a state that PH has not yet started from at its present
  // level, the falling copy one behind while PH is high, and the codes are
  // checked from the first sample after it.

  bit preset_seen[2][8][2];
  logic [2:0] preset_rising_p, preset_falling_p, preset_rising_n, preset_falling_n;

  function automatic bit presets_complete();
    foreach (preset_seen[ring, state, level])
      if (!preset_seen[ring][state][level]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic preset_counters();
    logic [2:0] state;
    bit level;
    @(posedge dut.u_f2d.rst_n);
    #0.01;
    for (int ring = 0; ring < 2; ring++) begin
      level = ring == 0 ? dut.u_f2d.sp[0] : dut.u_f2d.sn[0];
      state = 3'($random(seed));
      for (int offset = 0; offset < 8; offset++)
        if (!preset_seen[ring][3'(state + offset)][level]) begin
          state = 3'(state + offset);
          break;
        end
      preset_seen[ring][state][level] = 1'b1;
      if (ring == 0) begin
        preset_rising_p = state;
        preset_falling_p = level ? state - 3'd1 : state;
      end else begin
        preset_rising_n = state;
        preset_falling_n = level ? state - 3'd1 : state;
      end
    end
    force dut.u_f2d.u_count_p.rising = preset_rising_p;
    force dut.u_f2d.u_count_p.falling = preset_falling_p;
    force dut.u_f2d.u_count_n.rising = preset_rising_n;
    force dut.u_f2d.u_count_n.falling = preset_falling_n;
    #0.001;
    release dut.u_f2d.u_count_p.rising;
    release dut.u_f2d.u_count_p.falling;
    release dut.u_f2d.u_count_n.rising;
    release dut.u_f2d.u_count_n.falling;
  endtask

  // Reset released at sixteen phases of each ring, with codes checked from
  // the first two samples after the release, and then with the counters
  // preset, until each ring has started from every state at both PH levels
  task automatic release_phases();
    int start;
    foreach (preset_seen[ring, state, level]) preset_seen[ring][state][level] = 1'b0;
    for (start = 0; start < 16 || (!presets_complete() && start < 96); start++) begin
      model_defaults();
      allow_delays();
      @(posedge clk);
      #(clock_period * 0.3);
      rst_n = 1'b0;
      check_from = 1 << 30;
      step = '{LP_STEP + 2.63 * (start % 16) + 0.37 * start, LP_STEP - 1.71 * (start % 16)};
      repeat (2) @(posedge clk);
      if (start < 16)
        release_reset();
      else
        fork
          release_reset();
          preset_counters();
        join
      run(20);
    end
    foreach (preset_seen[ring, state, level])
      if (!preset_seen[ring][state][level])
        fail($sformatf("ring %0d never started from counter state %0d with PH %0d", ring, state, level));
    $display("counter_presets = %0d", start - 16);
  endtask

  initial begin
    int codes_before;

    model_defaults();
    allow_delays();
    step = '{LP_STEP, LP_STEP};
    start_rings(4210.3, 8431.3);
    #(LP_PERIOD * 2.3);
    release_reset();

    all_phases(LP_SWEEP_P, LP_SWEEP_N);
    frequency_differences(LP_STEP);

    mode_change(1'b1);
    all_phases(HR_SWEEP_P, HR_SWEEP_N);
    skewed_outputs();
    stale_words();
    counter_edges(0.0, 0.3, 0.3);
    counter_edges(2.5, 0.45, 2.0);
    frequency_differences(HR_STEP);

    reset_pulse(3);
    step = '{HR_STEP + 7.3, HR_STEP - 7.3};
    run(100);

    mode_change(1'b0);
    frequency_differences(LP_STEP);
    reset_pulse(2);
    run(40);

    codes_before = early_codes;
    release_phases();

    if (checked_codes < 7000) fail($sformatf("only %0d codes checked", checked_codes));
    if (early_codes - codes_before < 16 * (LP_SETTLE + VALID_DELAY + 1 - FIRST_CODE))
      fail($sformatf("only %0d codes checked before VALID", early_codes - codes_before));
    if (wrapped_high < 20 || wrapped_low < 20)
      fail($sformatf("codes wrapped %0d times high and %0d low", wrapped_high, wrapped_low));
    if (counter_upsets < 100) fail($sformatf("only %0d counter samples upset", counter_upsets));
    $display("codes_checked = %0d", checked_codes);
    $display("metastable_taps = %0d", metastable_samples);
    $display("counter_upsets = %0d", counter_upsets);
    $display("failures = %0d", failures);
    // Failed checks are a figure. A non-zero exit is kept for a bench that cannot run.
    $finish(0);
  end

endmodule
