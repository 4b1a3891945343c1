// Reset test that ends without printing its count, for the driver's unparsed-result test.

`timescale 1ns / 1ps

module wasrel_wakeup_reset;

  initial begin
    $display("checks = 4");
    $finish;
  end

endmodule
