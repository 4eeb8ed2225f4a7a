// Converter logic as a placed block, with the pins of the datasheet.
// Tap 0 of each ring comes in as its own PH pin. A clock on a bus bit gets
// clock buffers whose names OpenROAD's SPEF escapes and then cannot match,
// and those nets lose their parasitics.

`timescale 1ns / 10ps

module vcoadc_logic_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        ph_p,
    input  logic        ph_n,
    input  logic [20:1] sp,
    input  logic [20:1] sn,
    output logic [8:0]  code,
    output logic        valid,
    output logic        settle,
    output logic        mode_a,
    output logic        hold
);

  logic rst_sync_n;

  vcoadc_ctrl u_ctrl (
      .clk(clk),
      .rst_in_n(rst_n),
      .mode(mode),
      .rst_n(rst_sync_n),
      .mode_a(mode_a),
      .settle(settle),
      .hold(hold),
      .valid(valid)
  );

  vcoadc_f2d u_f2d (
      .clk(clk),
      .rst_n(rst_sync_n),
      .sp({sp, ph_p}),
      .sn({sn, ph_n}),
      .code(code)
  );

endmodule
