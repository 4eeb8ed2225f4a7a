// Self-checking bench of the converter logic around a model of both rings

`timescale 1ns / 1ps

module tb_logic;

  localparam real HR_PERIOD = 1000.0 / 5.12;
  localparam real LP_PERIOD = 1000.0 / 1.28;
  localparam real HR_STEP = 42.0 * 25.0 / 5.12;
  localparam real LP_STEP = 42.0 * 2.0 / 1.28;
  localparam real HR_SWEEP_P = 205.23;
  localparam real HR_SWEEP_N = 204.07;
  localparam real LP_SWEEP_P = 65.78;
  localparam real LP_SWEEP_N = 64.21;
  localparam int HR_SETTLE = 128;
  localparam int LP_SETTLE = 16;
  localparam int VALID_DELAY = 4;
  localparam int PIPELINE = 2;
  localparam int SLOTS = 8;
  localparam int REPORT_LIMIT = 60;

  // Stimulus and device

  logic clk = 1'b0;
  logic mode = 1'b0;
  logic rst_n = 1'b0;
  logic [24:0] q_p = '0, q_n = '0;
  wire [10:0] dout;
  real clock_period = LP_PERIOD;

  vcoadc_logic dut (
      .din({rst_n, mode, clk, q_n, q_p}),
      .dout(dout)
  );

  wire signed [7:0] code = dout[7:0];
  wire valid = dout[8];
  wire settle = dout[9];
  wire mode_a = dout[10];

  always #(clock_period / 2.0) clk = ~clk;

  int failures = 0;
  int seed = 20240611;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // Ring model
  //
  // Phase is counted in tap delays from a cumulative origin, so tap event j
  // happens at phase j on tap j mod 21. Even events are rising tap edges and
  // reach the shifter output rise_delay later, odd events fall_delay later.
  // Counter bits follow the table of the sampled word, with their clock-to-q
  // delay and a window around each change in which the sampled bit is random.

  real phase[2];
  real step[2];
  real start_phase[2];
  real rise_delay[2];
  real fall_delay[2];
  real tap_window = 0.0;
  real counter_window = 0.5;
  real ff_delay = 0.4;
  int stale_mask[2];
  bit [3:0] start_counters[2];

  real tone_amplitude = 0.0;
  real tone_clocks = 37.0;
  int steer_ring = -1;
  real steer_offsets[16] = '{-2.5, -1.5, -1.0, -0.7, -0.5, -0.3, -0.1, -0.02,
                             0.02, 0.1, 0.3, 0.5, 0.7, 1.0, 1.5, 2.5};

  function automatic int floor_int(input real x);
    return $rtoi($floor(x));
  endfunction

  function automatic int modulo(input int value, input int base);
    int result;
    result = value % base;
    return result < 0 ? result + base : result;
  endfunction

  function automatic int crossings(input real from, input real to, input real offset);
    return floor_int((to - offset) / 42.0) - floor_int((from - offset) / 42.0);
  endfunction

  function automatic bit [1:0] rising_counter(input int ring, input real x);
    int toggles, settled, rises;
    bit r0, r1;
    toggles = crossings(start_phase[ring], x, rise_delay[ring] + ff_delay);
    settled = crossings(start_phase[ring], x, rise_delay[ring] + 2.0 * ff_delay);
    r0 = start_counters[ring][2] ^ toggles[0];
    rises = start_counters[ring][2] ? settled / 2 : (settled + 1) / 2;
    r1 = start_counters[ring][3] ^ rises[0];
    return {r1, r0};
  endfunction

  function automatic bit [1:0] falling_counter(input int ring, input real x);
    real offset, copy_time;
    offset = 21.0 + fall_delay[ring] + ff_delay;
    if (crossings(start_phase[ring], x, offset) == 0) return start_counters[ring][1:0];
    copy_time = 42.0 * $floor((x - offset) / 42.0) + offset;
    return rising_counter(ring, copy_time);
  endfunction

  function automatic bit [3:0] counters_at(input int ring, input real x);
    return {rising_counter(ring, x), falling_counter(ring, x)};
  endfunction

  function automatic bit metastable(input bit leading, input bit trailing, input bit settled);
    if (leading == trailing) return settled;
    return $random(seed) & 1;
  endfunction

  // Sampled word and the phase that its visible events give
  task automatic sample_ring(input int ring, output logic [24:0] word, output int visible);
    int latest[21];
    int top, event_index, last, tap;
    real x, seen_at;
    bit [3:0] early, late, settled;

    x = phase[ring];
    for (tap = 0; tap < 21; tap++) begin
      top = tap + 21 * floor_int((x + tap_window - tap) / 21.0);
      latest[tap] = top - 42;
      for (event_index = top; event_index > top - 42; event_index -= 21) begin
        seen_at = event_index + (event_index % 2 == 0 ? rise_delay[ring] : fall_delay[ring]);
        if (x >= seen_at + tap_window || (x >= seen_at - tap_window && ($random(seed) & 1))) begin
          latest[tap] = event_index;
          break;
        end
      end
    end

    last = latest[0];
    for (tap = 1; tap < 21; tap++) if (latest[tap] > last) last = latest[tap];
    for (int back = 0; back < 5; back++)
      if (stale_mask[ring][back] && latest[modulo(last - back, 21)] == last - back)
        latest[modulo(last - back, 21)] -= 21;

    last = latest[0];
    for (tap = 1; tap < 21; tap++) if (latest[tap] > last) last = latest[tap];
    visible = last;
    for (tap = 0; tap < 21; tap++) begin
      visible -= (last - latest[tap]) / 21;
      word[tap] = (modulo(latest[tap], 42) < 21) ^ tap[0];
    end

    early = counters_at(ring, x - counter_window);
    late = counters_at(ring, x + counter_window);
    settled = counters_at(ring, x);
    word[22] = metastable(early[3], late[3], settled[3]);
    word[21] = metastable(early[2], late[2], settled[2]);
    word[24] = metastable(early[1], late[1], settled[1]);
    word[23] = metastable(early[0], late[0], settled[0]);
  endtask

  task automatic start_rings(input real step_p, input real step_n, input bit [3:0] counters_p,
                             input bit [3:0] counters_n, input real offset_p, input real offset_n);
    step[0] = step_p;
    step[1] = step_n;
    start_phase[0] = 4200.0 + offset_p;
    start_phase[1] = 8400.0 + offset_n;
    phase[0] = start_phase[0];
    phase[1] = start_phase[1];
    start_counters[0] = counters_p;
    start_counters[1] = counters_n;
  endtask

  // Nearest landing at the offset in force from one of the eight counter edges
  function automatic real steered(input real landing, input int edge_number);
    int edge_position;
    real target, offset;
    edge_position = edge_number % 8;
    offset = steer_offsets[(edge_number / 8) % 16];
    target = 21.0 * edge_position + offset + ff_delay
           + (edge_position % 2 == 0 ? rise_delay[steer_ring] : fall_delay[steer_ring]);
    return landing + (target - landing) - 168.0 * $floor((target - landing) / 168.0 + 0.5);
  endfunction

  // Sample records, with the checking rules in force when each was taken

  int edges = 0;
  int visible_phase[2][SLOTS];
  real true_phase[2][SLOTS];
  int tolerance[SLOTS];
  bit early_ok[SLOTS];
  int true_skip = 0;
  int current_tolerance = 2;
  real early_after[2];
  bit early_checks = 1'b0;
  int release_edge = 0;
  int checked_codes = 0;
  int early_codes = 0;

  bit phase_seen[336];
  bit edge_seen[8][2];

  function automatic int wrapped(input int value);
    int result;
    result = modulo(value, 168);
    return result >= 84 ? result - 168 : result;
  endfunction

  always @(posedge clk) begin : model
    logic [24:0] word[2];
    int slot, seen;
    real tone;

    edges++;
    tone = tone_amplitude / 2.0 * $sin(6.283185307179586 * edges / tone_clocks);
    phase[0] += step[0] + tone;
    phase[1] += step[1] - tone;
    if (steer_ring >= 0) phase[steer_ring] = steered(phase[steer_ring], edges);

    slot = edges % SLOTS;
    for (int ring = 0; ring < 2; ring++) begin
      sample_ring(ring, word[ring], seen);
      visible_phase[ring][slot] = seen;
      true_phase[ring][slot] = phase[ring];
    end
    tolerance[slot] = true_skip > 0 ? -1 : current_tolerance;
    if (true_skip > 0) true_skip--;
    early_ok[slot] = phase[0] > early_after[0] && phase[1] > early_after[1];

    #1;
    q_p = word[0];
    q_n = word[1];
    #1;
    check_code();
  end

  task automatic check_code();
    int current, prior, expected, limit, edge_position, bin;
    real advance;
    bit early;

    if (edges <= PIPELINE + 1) return;
    current = (edges - PIPELINE) % SLOTS;
    prior = (edges - PIPELINE - 1) % SLOTS;
    early = early_checks && edges >= release_edge + 4 && early_ok[prior] && rst_n;
    if (!valid && !early) return;

    checked_codes++;
    if (!valid) early_codes++;
    expected = wrapped((visible_phase[0][current] - visible_phase[0][prior])
                     - (visible_phase[1][current] - visible_phase[1][prior]));
    if (code !== expected)
      fail($sformatf("code %0d, expected %0d from the visible phases", code, expected));

    advance = (true_phase[0][current] - true_phase[0][prior])
            - (true_phase[1][current] - true_phase[1][prior]);
    limit = tolerance[current] < tolerance[prior] ? tolerance[current] : tolerance[prior];
    if (limit > 0 && advance >= limit - 85 && advance <= 84 - limit
        && (code - advance >= limit || advance - code >= limit))
      fail($sformatf("code %0d, phase advance %0.2f LSB", code, advance));

    for (int ring = 0; ring < 2; ring++) begin
      bin = 168 * ring + modulo(visible_phase[ring][current], 168);
      phase_seen[bin] = 1'b1;
    end
    if (steer_ring >= 0) begin
      edge_position = (edges - PIPELINE) % 8;
      edge_seen[edge_position][steer_offsets[((edges - PIPELINE) / 8) % 16] > 0.0] = 1'b1;
    end
  endtask

  // Sequencing checks

  task automatic expect_outputs(input int clock, input bit mode_expected, input bit settle_expected,
                                input bit valid_expected);
    if (mode_a !== mode_expected || settle !== settle_expected || valid !== valid_expected)
      fail($sformatf("clock %0d: MODE_A %b SETTLE %b VALID %b, expected %b %b %b", clock,
                     mode_a, settle, valid, mode_expected, settle_expected, valid_expected));
  endtask

  // Follow SETTLE and VALID to VALID, where the settle count restarts at
  // clock 'restart', counted from the first clock after the trigger.
  task automatic follow_settle(input int restart, input int settle_clocks, input bit old_mode,
                               input bit new_mode, input bit settle_before, input bit valid_before);
    int last;
    last = restart + settle_clocks + VALID_DELAY + 2;
    for (int clock = 1; clock <= last; clock++) begin
      @(posedge clk);
      #2;
      if (clock < restart)
        expect_outputs(clock, old_mode, settle_before, valid_before);
      else if (clock < restart + settle_clocks)
        expect_outputs(clock, new_mode, 1'b1, 1'b0);
      else if (clock < restart + settle_clocks + VALID_DELAY)
        expect_outputs(clock, new_mode, 1'b0, 1'b0);
      else
        expect_outputs(clock, new_mode, 1'b0, 1'b1);
    end
  endtask

  task automatic set_mode(input bit hr);
    mode = hr;
    clock_period = hr ? HR_PERIOD : LP_PERIOD;
  endtask

  task automatic reset_pulse(input int clocks);
    @(posedge clk);
    #(clock_period * 0.3);
    rst_n = 1'b0;
    #0.1;
    if (settle !== 1'b1 || valid !== 1'b0 || mode_a !== 1'b0 || code !== 8'sd0)
      fail($sformatf("reset not applied at once: MODE_A %b SETTLE %b VALID %b CODE %0d",
                     mode_a, settle, valid, code));
    repeat (clocks) begin
      @(posedge clk);
      #2;
      expect_outputs(0, 1'b0, 1'b1, 1'b0);
    end
    @(negedge clk);
    rst_n = 1'b1;
    release_edge = edges + 1;
    // Two clocks of reset synchroniser, then the count in LP clocks. In HR
    // MODE_A changes three clocks later and the count restarts in HR clocks.
    if (mode)
      follow_settle(5, HR_SETTLE, 1'b0, 1'b1, 1'b1, 1'b0);
    else
      follow_settle(2, LP_SETTLE, 1'b0, 1'b0, 1'b1, 1'b0);
  endtask

  task automatic mode_change(input bit hr);
    bit old_mode;
    @(negedge clk);
    old_mode = mode;
    #(clock_period * 0.2);
    set_mode(hr);
    follow_settle(3, hr ? HR_SETTLE : LP_SETTLE, old_mode, hr, 1'b0, 1'b1);
  endtask

  task automatic run(input int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  task automatic model_defaults();
    rise_delay = '{0.0, 0.0};
    fall_delay = '{0.0, 0.0};
    tap_window = 0.0;
    stale_mask = '{0, 0};
    tone_amplitude = 0.0;
    steer_ring = -1;
    current_tolerance = 2;
    true_skip = PIPELINE + 2;
  endtask

  // Cases

  // The sweep steps were picked to visit all 168 phases within 200 clocks
  // from any start, at four fractions of a tap delay.
  task automatic all_phases(input real step_p, input real step_n);
    model_defaults();
    step[0] = step_p;
    step[1] = step_n;
    for (int ring = 0; ring < 2; ring++)
      for (int bin = 0; bin < 168; bin++) phase_seen[168 * ring + bin] = 1'b0;
    run(340);
    for (int ring = 0; ring < 2; ring++)
      for (int bin = 0; bin < 168; bin++)
        if (!phase_seen[168 * ring + bin]) fail($sformatf("ring %0d never sampled at phase %0d", ring, bin));
  endtask

  task automatic skewed_words();
    real skew[4] = '{1.0, 2.0, 3.0, 2.5};
    for (int index = 0; index < 4; index++) begin
      model_defaults();
      rise_delay = '{skew[index], skew[3 - index]};
      fall_delay = '{0.0, 0.2};
      tap_window = index == 3 ? 0.45 : 0.0;
      current_tolerance = 2 + $rtoi($ceil(skew[index] > skew[3 - index] ? skew[index] : skew[3 - index]))
                        + (index == 3);
      step[0] = HR_SWEEP_P;
      step[1] = HR_SWEEP_N;
      run(340);
    end
  endtask

  // One to three of the three latest events hidden, then one to five of the
  // five latest with the pattern changing every clock.
  task automatic stale_words();
    for (int mask = 1; mask < 8; mask++) begin
      model_defaults();
      stale_mask = '{mask, 8 - mask};
      current_tolerance = 2 + 3;
      step[0] = HR_SWEEP_P;
      step[1] = HR_SWEEP_N;
      run(340);
    end
    model_defaults();
    current_tolerance = 2 + 5;
    for (int clock = 0; clock < 340; clock++) begin
      @(negedge clk);
      stale_mask = '{clock % 31 + 1, (clock * 7) % 31 + 1};
    end
  endtask

  task automatic counter_edges(input real skew, input real window);
    for (int ring = 0; ring < 2; ring++) begin
      model_defaults();
      rise_delay = '{skew, skew};
      fall_delay = '{0.1, 0.1};
      tap_window = window;
      current_tolerance = 2 + $rtoi($ceil(skew)) + (window > 0.0);
      step[0] = HR_STEP;
      step[1] = HR_STEP - 3.3;
      for (int position = 0; position < 8; position++)
        for (int side = 0; side < 2; side++) edge_seen[position][side] = 1'b0;
      steer_ring = ring;
      run(8 * 16 * 2);
      steer_ring = -1;
      for (int position = 0; position < 8; position++)
        if (!edge_seen[position][0] || !edge_seen[position][1])
          fail($sformatf("ring %0d: edge %0d not sampled on both sides", ring, position));
    end
  endtask

  task automatic frequency_differences(input real base);
    real differences[14] = '{0.0, 0.37, -0.61, 5.2, -12.9, 23.3, -41.7, 55.1, -66.4, 75.8, -80.3,
                             81.2, 81.97, -82.93};
    foreach (differences[index]) begin
      model_defaults();
      step[0] = base + differences[index] / 2.0;
      step[1] = base - differences[index] / 2.0;
      run(60);
    end
    model_defaults();
    tone_amplitude = 80.0;
    tone_clocks = 37.3;
    step[0] = base;
    step[1] = base;
    run(300);
    model_defaults();
  endtask

  task automatic start_states();
    for (int counters = 0; counters < 16; counters++)
      for (int tap0_high = 0; tap0_high < 2; tap0_high++) begin
        model_defaults();
        set_mode(1'b0);
        early_after = '{1.0e12, 1.0e12};
        @(negedge clk);
        rst_n = 1'b0;
        // Start away from counter edges, with tap 0 high in the first half period.
        start_rings(LP_STEP + 0.4, LP_STEP - 0.3, counters[3:0], 4'(15 - counters),
                    (tap0_high ? 6.5 : 27.5) + 0.61 * counters, (tap0_high ? 30.5 : 9.5));
        early_after[0] = start_phase[0] + 42.0 + ff_delay + counter_window + 0.5;
        early_after[1] = start_phase[1] + 42.0 + ff_delay + counter_window + 0.5;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        release_edge = edges + 1;
        early_checks = 1'b1;
        follow_settle(2, LP_SETTLE, 1'b0, 1'b0, 1'b1, 1'b0);
        early_checks = 1'b0;
        run(20);
      end
    early_after = '{0.0, 0.0};
  endtask

  initial begin
    model_defaults();
    early_after = '{0.0, 0.0};
    start_rings(LP_STEP, LP_STEP, 4'b0000, 4'b1111, 10.3, 31.3);
    set_mode(1'b0);
    #(LP_PERIOD * 2.3);
    rst_n = 1'b1;
    follow_settle(2, LP_SETTLE, 1'b0, 1'b0, 1'b1, 1'b0);

    all_phases(LP_SWEEP_P, LP_SWEEP_N);
    frequency_differences(LP_STEP);

    mode_change(1'b1);
    all_phases(HR_SWEEP_P, HR_SWEEP_N);
    skewed_words();
    stale_words();
    counter_edges(0.0, 0.3);
    counter_edges(2.5, 0.45);
    frequency_differences(HR_STEP);

    reset_pulse(3);
    frequency_differences(HR_STEP);

    mode_change(1'b0);
    frequency_differences(LP_STEP);
    reset_pulse(2);
    run(40);

    start_states();

    if (checked_codes < 10000) fail($sformatf("only %0d codes checked", checked_codes));
    if (early_codes < 32 * (LP_SETTLE + VALID_DELAY - 4)) fail($sformatf("only %0d codes checked before VALID", early_codes));
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1);
    $finish(0);
  end

endmodule
