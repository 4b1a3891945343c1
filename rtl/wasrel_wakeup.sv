// Wake-up counter that holds the Wasrel output clock off until the oscillator has settled.

`timescale 1ns / 1ps

module wasrel_wakeup #(
  parameter int CYCLES = 8
) (
  input  logic clk_raw,
  input  logic pd,
  input  logic por,
  output logic en,
  output logic ready
);

  localparam int WIDTH = $clog2(CYCLES + 1);

  logic             reset;
  logic [WIDTH-1:0] count;
  logic             done;

  assign reset = pd | por;
  assign done  = (count == WIDTH'(CYCLES));

  // RISING-EDGE COUNTER
  // Reset is released without a synchroniser. The count leaves zero, so the
  // first edge after release can only move bit 0, and a release that lands on
  // an edge costs or gains one counted cycle but never leaves a mixed state.
  always_ff @(posedge clk_raw or posedge reset) begin
    if (reset)
      count <= '0;
    else if (!done)
      count <= count + 1'b1;
  end

  // FALLING-EDGE ENABLE
  // The enable flop is clocked on the falling edge so that en only changes
  // while clk_raw is low and the output AND gate passes whole pulses.
  always_ff @(negedge clk_raw or posedge reset) begin
    if (reset)
      en <= 1'b0;
    else if (done)
      en <= 1'b1;
  end

  assign ready = en;

endmodule
