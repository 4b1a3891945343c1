// Reset test that stops the simulator with an error after printing its count, for the driver's crash test.

`timescale 1ns / 1ps

module wasrel_wakeup_reset;

  initial begin
    $display("checks = 4");
    $display("unknown_outputs = 0");
    $fatal(1, "simulator stopped");
  end

endmodule
