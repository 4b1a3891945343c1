`timescale 1ns / 1ps

module wasrel_wakeup_cosim (
  input  logic [2:0] inputs,
  output logic [1:0] outputs
);

  // ivlng maps the first node of each bracketed d_cosim list to the MSB, so
  // the instance line reads [clk_raw pd por] [en ready].
  wasrel_wakeup counter (
    .clk_raw (inputs[2]),
    .pd      (inputs[1]),
    .por     (inputs[0]),
    .en      (outputs[1]),
    .ready   (outputs[0])
  );

endmodule
