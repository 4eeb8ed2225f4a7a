// Top of the d_cosim build of the converter logic, for simulation only

`timescale 1ns / 10ps

// The Icarus link of d_cosim keeps each port in one 32-bit word and reads
// bits 32 and up of a wider port wrongly. We split din into two ports,
// declared high part first, which keeps the node order of a single vector
// (din[44] first) on the instance line.
module vcoadc_logic_cosim #(
    parameter int SETTLE_HR_CLOCKS = 16,
    parameter int SETTLE_LP_CLOCKS = 16,
    parameter int VALID_DELAY_CLOCKS = 4,
    parameter int RUN_CLOCKS = 4
) (
    input  logic [44:32] din_high,
    input  logic [31:0]  din_low,
    output logic [12:0]  dout
);

  logic [44:0] din, din_bridged;

  assign din_bridged = {din_high, din_low};

  // An adc_bridge reports X while its input lies between in_low and in_high.
  // Both 0 to X and X to 1 are rising edges in Verilog, so a slow clock or PH
  // edge would count twice. We read each input as 1 only when it is a clean 1.
  for (genvar index = 0; index < 45; index++) begin : clean
    assign din[index] = din_bridged[index] === 1'b1;
  end

  vcoadc_logic #(
      .SETTLE_HR_CLOCKS(SETTLE_HR_CLOCKS),
      .SETTLE_LP_CLOCKS(SETTLE_LP_CLOCKS),
      .VALID_DELAY_CLOCKS(VALID_DELAY_CLOCKS),
      .RUN_CLOCKS(RUN_CLOCKS)
  ) u_logic (
      .din(din),
      .dout(dout)
  );

endmodule
