// Converter logic as one block with one input and one output vector, so that
// the node order of its d_cosim instance in ngspice is fixed.

`timescale 1ns / 1ps

module vcoadc_logic #(
    parameter int SETTLE_HR_CLOCKS = 128,
    parameter int SETTLE_LP_CLOCKS = 16,
    parameter int VALID_DELAY_CLOCKS = 4
) (
    input  logic [52:0] din,
    output logic [10:0] dout
);

  logic rst_n, mode_a, settle, valid;
  logic [7:0] code;

  vcoadc_ctrl #(
      .SETTLE_HR_CLOCKS(SETTLE_HR_CLOCKS),
      .SETTLE_LP_CLOCKS(SETTLE_LP_CLOCKS),
      .VALID_DELAY_CLOCKS(VALID_DELAY_CLOCKS)
  ) u_ctrl (
      .clk(din[50]),
      .rst_in_n(din[52]),
      .mode(din[51]),
      .rst_n(rst_n),
      .mode_a(mode_a),
      .settle(settle),
      .valid(valid)
  );

  vcoadc_f2d u_f2d (
      .clk(din[50]),
      .rst_n(rst_n),
      .q_p(din[24:0]),
      .q_n(din[49:25]),
      .code(code)
  );

  assign dout = {mode_a, settle, valid, code};

endmodule
