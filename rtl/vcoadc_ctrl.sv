// Reset, mode synchronisation and settle sequencing of the converter.
// SETTLE is high during reset and for a fixed number of clocks after reset
// release and after each change of the synchronised mode, counted in clocks of
// the new mode. HOLD rises with SETTLE and falls RUN_CLOCKS clocks before it,
// so each ring leaves tap 0 with one edge and runs while the gates are still
// held at the bias. VALID rises a few clocks after SETTLE falls, once the
// decoder holds two samples taken after the release.

`timescale 1ns / 10ps

module vcoadc_ctrl #(
    parameter int SETTLE_HR_CLOCKS = 16,
    parameter int SETTLE_LP_CLOCKS = 16,
    parameter int VALID_DELAY_CLOCKS = 4,
    parameter int RUN_CLOCKS = 4
) (
    input  logic clk,
    input  logic rst_in_n,
    input  logic mode,
    output logic rst_n,
    output logic mode_a,
    output logic settle,
    output logic hold,
    output logic valid
);

  localparam int LONGEST_SETTLE =
      SETTLE_HR_CLOCKS > SETTLE_LP_CLOCKS ? SETTLE_HR_CLOCKS : SETTLE_LP_CLOCKS;
  localparam int COUNT_BITS = $clog2(LONGEST_SETTLE + VALID_DELAY_CLOCKS + 1);

  // HOLD has to rise with SETTLE at a mode change and fall no later than it,
  // so RUN_CLOCKS stays below the shorter settle count.
  if (RUN_CLOCKS < 0 || RUN_CLOCKS >= SETTLE_HR_CLOCKS || RUN_CLOCKS >= SETTLE_LP_CLOCKS)
    begin : run_clocks_check
      $error("RUN_CLOCKS must be at least 0 and below both settle counts");
    end

  logic       rst_meta_n;
  logic       mode_meta, mode_sync;
  logic [COUNT_BITS-1:0] count, next_count, settle_clocks, hold_clocks, valid_clocks;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_in_n)
    if (!rst_in_n) begin
      rst_meta_n <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_n <= rst_meta_n;
    end

  // Mode synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;
    end

  // Settle count in clocks of the mode that MODE_A takes at this edge.
  // MODE_A is registered once more beside SETTLE, so that a mode change
  // raises SETTLE on the same edge without logic on the first stage.
  always_comb begin
    settle_clocks = mode_sync ? COUNT_BITS'(SETTLE_HR_CLOCKS) : COUNT_BITS'(SETTLE_LP_CLOCKS);
    hold_clocks = settle_clocks - COUNT_BITS'(RUN_CLOCKS);
    valid_clocks = settle_clocks + COUNT_BITS'(VALID_DELAY_CLOCKS);
    if (mode_sync != mode_a)
      next_count = '0;
    else if (count < valid_clocks)
      next_count = count + 1'b1;
    else
      next_count = count;
  end

  // MODE_A resets to LP. With MODE high through reset, MODE_A changes three
  // clocks after the synchronised release and the count restarts in HR clocks.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_a <= 1'b0;
      count <= '0;
      settle <= 1'b1;
      hold <= 1'b1;
      valid <= 1'b0;
    end else begin
      mode_a <= mode_sync;
      count <= next_count;
      settle <= next_count < settle_clocks;
      hold <= next_count < hold_clocks;
      valid <= next_count >= valid_clocks;
    end

endmodule
