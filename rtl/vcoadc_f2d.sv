// Frequency-to-digital conversion of the two ring oscillators.
// Each ring's shifted taps are sampled on CLK together with two period
// counters clocked by its PH, and every sampled bit is registered once more
// before use. The word is decoded into a phase mod 336 (eight ring periods of
// 42 tap delays), and the code is the first difference of the P phase minus
// that of the N phase, read as -168 to 167.

`timescale 1ns / 10ps

// Ring periods mod 8, counted on the rising edge of PH. The falling-edge copy
// takes the rising count half a period after it changed, so the two can only
// differ by the one rising edge between them.
module vcoadc_period_count (
    input  logic       ph,
    input  logic       rst_n,
    output logic [2:0] rising,
    output logic [2:0] falling
);

  always_ff @(posedge ph or negedge rst_n)
    if (!rst_n) rising <= '0;
    else rising <= rising + 3'd1;

  always_ff @(negedge ph or negedge rst_n)
    if (!rst_n) falling <= '0;
    else falling <= rising;

endmodule

module vcoadc_f2d (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] sp,
    input  logic [20:0] sn,
    output logic [8:0]  code
);

  localparam int TAPS = 21;
  localparam int PERIOD = 2 * TAPS;
  localparam int PHASES = 8 * PERIOD;

  function automatic logic [4:0] count_ones(input logic [TAPS-1:0] word);
    logic [4:0] total;
    total = '0;
    for (int k = 0; k < TAPS; k++) total = total + 5'(word[k]);
    return total;
  endfunction

  // Position within the ring period, 0 to 41, counted in visible tap events.
  // We count ones in two windows of the 42-event circle, the plain folded
  // word and one rotated by 11 taps, and use the window whose boundaries lie
  // far from the travelling edge, so stale bits within four events of the
  // latest one seen only delay the position and never flip the half-period
  // decision.
  function automatic logic [5:0] tap_position(input logic [TAPS-1:0] taps);
    logic [TAPS-1:0] folded;
    logic [4:0] ones_low, ones_high, ones_plain, ones_rotated;
    logic [5:0] position;

    for (int k = 0; k < TAPS; k++) folded[k] = taps[k] ^ k[0];

    ones_low = count_ones({10'b0, folded[10:0]});
    ones_high = count_ones({11'b0, folded[20:11]});
    ones_plain = ones_low + ones_high;
    ones_rotated = ones_high + 5'd11 - ones_low;

    if (ones_plain >= 5'd6 && ones_plain <= 5'd15)
      position = folded[0] ? 6'(ones_plain) - 6'd1 : 6'd41 - 6'(ones_plain);
    else if (folded[11])
      position = 6'd10 + 6'(ones_rotated);
    else if (ones_rotated > 5'd10)
      position = 6'd52 - 6'(ones_rotated);
    else
      position = 6'd10 - 6'(ones_rotated);
    return position;
  endfunction

  // Ring phase mod 336 from one resolved word {falling, rising, taps}.
  // The rising count changes at position 0 and the falling copy at 21, so we
  // trust the one whose edge lies farther from the sampled position. In the
  // first half period the falling copy still holds the count from before the
  // latest rising edge, so one period is added to it there.
  function automatic logic [8:0] ring_phase(input logic [26:0] word);
    logic [5:0] position;
    logic [2:0] rising_count, falling_count, periods;

    position = tap_position(word[20:0]);
    rising_count = word[23:21];
    falling_count = word[26:24];

    if (position >= 6'd11 && position <= 6'd31)
      periods = rising_count;
    else if (position <= 6'd10)
      periods = falling_count + 3'd1;
    else
      periods = falling_count;

    return 9'(periods) * 9'(PERIOD) + 9'(position);
  endfunction

  function automatic logic [8:0] phase_advance(input logic [8:0] latest, input logic [8:0] previous);
    logic [9:0] advance;
    advance = {1'b0, latest} - {1'b0, previous};
    if (advance[9]) advance = advance + 10'(PHASES);
    return advance[8:0];
  endfunction

  // Difference of the two advances mod 336, read as -168 to 167
  function automatic logic [8:0] channel_difference(input logic [8:0] advance_p,
                                                    input logic [8:0] advance_n);
    logic signed [9:0] difference;
    difference = $signed({1'b0, advance_p}) - $signed({1'b0, advance_n});
    if (difference >= 10'sd168) difference = difference - 10'sd336;
    else if (difference < -10'sd168) difference = difference + 10'sd336;
    return difference[8:0];
  endfunction

  logic [2:0] rising_p, falling_p, rising_n, falling_n;
  logic [26:0] sample_p, sample_n, resolved_p, resolved_n;
  logic [8:0] phase_p, phase_n;
  logic [8:0] next_phase_p, next_phase_n;
  logic [8:0] next_code;

  // Period counters on PH_P and PH_N
  vcoadc_period_count u_count_p (
      .ph(sp[0]),
      .rst_n(rst_n),
      .rising(rising_p),
      .falling(falling_p)
  );

  vcoadc_period_count u_count_n (
      .ph(sn[0]),
      .rst_n(rst_n),
      .rising(rising_n),
      .falling(falling_n)
  );

  // Sampling register. Its inputs are asynchronous to CLK, so a sample may
  // be metastable, and the second register gives it a full period to resolve.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample_p <= '0;
      sample_n <= '0;
      resolved_p <= '0;
      resolved_n <= '0;
    end else begin
      sample_p <= {falling_p, rising_p, sp};
      sample_n <= {falling_n, rising_n, sn};
      resolved_p <= sample_p;
      resolved_n <= sample_n;
    end

  // First difference and channel difference
  assign next_phase_p = ring_phase(resolved_p);
  assign next_phase_n = ring_phase(resolved_n);
  assign next_code = channel_difference(phase_advance(next_phase_p, phase_p),
                                        phase_advance(next_phase_n, phase_n));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_p <= '0;
      phase_n <= '0;
      code <= '0;
    end else begin
      phase_p <= next_phase_p;
      phase_n <= next_phase_n;
      code <= next_code;
    end

endmodule
