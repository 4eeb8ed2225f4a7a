// Output bits left unknown while RST_N is held low and after its release

`timescale 1ns / 1ps

module tb_reset;

  logic [44:0] din;
  wire [12:0] dout;
  int unknown = 0;
  int seed = 90210;

  vcoadc_logic dut (
      .din(din),
      .dout(dout)
  );

  function automatic logic [44:0] arbitrary(input logic rst_n, input logic clk);
    logic [44:0] value;
    value = 45'({$random(seed), $random(seed)});
    value[44] = rst_n;
    value[42] = clk;
    return value;
  endfunction

  task automatic count_unknown();
    for (int bit_index = 0; bit_index < 13; bit_index++)
      if (dout[bit_index] !== 1'b0 && dout[bit_index] !== 1'b1) unknown++;
  endtask

  // RST_N falls 1 ns in, so that the asynchronous reset sees an edge.
  // The clock is held low for eight input patterns and high for eight more,
  // and then runs for sixteen clocks. After the release the taps hold still
  // for sixteen clocks, so the period counters see no PH edge, and then
  // change at random for sixteen more.
  initial begin
    din = arbitrary(1'b1, 1'b0);
    #1 din[44] = 1'b0;
    #1 count_unknown();

    for (int pattern = 0; pattern < 16; pattern++) begin
      #10 din = arbitrary(1'b0, pattern >= 8);
      #1 count_unknown();
    end

    for (int half = 0; half < 32; half++) begin
      #10 din = arbitrary(1'b0, half % 2);
      #1 count_unknown();
    end

    din[44] = 1'b1;
    for (int half = 0; half < 32; half++) begin
      #10 din[42] = half % 2;
      #1 count_unknown();
    end
    for (int half = 0; half < 32; half++) begin
      #10 din = arbitrary(1'b1, half % 2);
      #1 count_unknown();
    end

    $display("reset_unknown = %0d", unknown);
    // Failed checks are a figure. A non-zero exit is kept for a bench that cannot run.
    $finish(0);
  end

endmodule
