// Wake-up counter with a missing semicolon, for the driver's compile-error test.

`timescale 1ns / 1ps

module wasrel_wakeup (
  input  logic clk_raw,
  input  logic pd,
  input  logic por,
  output logic en,
  output logic ready
);

  assign en = 1'b0
  assign ready = en;

endmodule
