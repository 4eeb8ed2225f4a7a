// Converter logic with one input and one output vector, so that the node order
// of its d_cosim instance in ngspice is fixed

`timescale 1ns / 10ps

module vcoadc_logic #(
    parameter int SETTLE_HR_CLOCKS = 16,
    parameter int SETTLE_LP_CLOCKS = 16,
    parameter int VALID_DELAY_CLOCKS = 4,
    parameter int RUN_CLOCKS = 4
) (
    input  logic [44:0] din,
    output logic [12:0] dout
);

  logic rst_n, mode_a, settle, hold, valid;
  logic [8:0] code;

  vcoadc_ctrl #(
      .SETTLE_HR_CLOCKS(SETTLE_HR_CLOCKS),
      .SETTLE_LP_CLOCKS(SETTLE_LP_CLOCKS),
      .VALID_DELAY_CLOCKS(VALID_DELAY_CLOCKS),
      .RUN_CLOCKS(RUN_CLOCKS)
  ) u_ctrl (
      .clk(din[42]),
      .rst_in_n(din[44]),
      .mode(din[43]),
      .rst_n(rst_n),
      .mode_a(mode_a),
      .settle(settle),
      .hold(hold),
      .valid(valid)
  );

  vcoadc_f2d u_f2d (
      .clk(din[42]),
      .rst_n(rst_n),
      .sp(din[20:0]),
      .sn(din[41:21]),
      .code(code)
  );

  assign dout = {hold, mode_a, settle, valid, code};

endmodule
