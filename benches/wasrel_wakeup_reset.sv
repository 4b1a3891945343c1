// Reset test of the wake-up counter from an unknown start, with clk_raw held at 0, 1, x, z or toggling.

`timescale 1ns / 1ps

module wasrel_wakeup_reset;

  localparam int MODES   = 5;          // clk_raw at 0, 1, x, z, toggling
  localparam int SOURCES = 2;          // reset from pd, reset from por
  localparam int UNITS   = MODES * SOURCES;
  localparam realtime HALF_PERIOD = 10.4;

  logic             toggle = 1'b0;
  logic [UNITS-1:0] clk_raw;
  logic [UNITS-1:0] pd;
  logic [UNITS-1:0] por;
  logic [UNITS-1:0] en;
  logic [UNITS-1:0] ready;

  int unknown_outputs = 0;
  int checks = 0;

  always #(HALF_PERIOD) toggle = ~toggle;

  // UNITS UNDER TEST
  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    localparam int MODE = unit % MODES;

    always_comb
      case (MODE)
        0: clk_raw[unit] = 1'b0;
        1: clk_raw[unit] = 1'b1;
        2: clk_raw[unit] = 1'bx;
        3: clk_raw[unit] = 1'bz;
        default: clk_raw[unit] = toggle;
      endcase

    wasrel_wakeup counter (
      .clk_raw (clk_raw[unit]),
      .pd      (pd[unit]),
      .por     (por[unit]),
      .en      (en[unit]),
      .ready   (ready[unit])
    );
  end

  function automatic string mode_name(int unit);
    case (unit % MODES)
      0: return "0";
      1: return "1";
      2: return "x";
      3: return "z";
      default: return "toggling";
    endcase
  endfunction

  function automatic string source_name(int unit);
    return (unit / MODES == 0) ? "pd" : "por";
  endfunction

  task automatic check(string phase);
    for (int unit = 0; unit < UNITS; unit++) begin
      checks += 2;
      if ($isunknown(en[unit]) || $isunknown(ready[unit])) begin
        unknown_outputs += $isunknown(en[unit]) + $isunknown(ready[unit]);
        $display("unknown: clk_raw %s, reset by %s, %s: en=%b ready=%b",
                 mode_name(unit), source_name(unit), phase, en[unit], ready[unit]);
      end
    end
  endtask

  // STIMULUS
  // Every unit starts with pd and por unknown, then one of them is asserted while the other is held low.
  initial begin
    pd  = 'x;
    por = 'x;
    #3.1;

    for (int unit = 0; unit < UNITS; unit++) begin
      if (unit / MODES == 0) begin
        pd[unit]  = 1'b1;
        por[unit] = 1'b0;
      end else begin
        pd[unit]  = 1'b0;
        por[unit] = 1'b1;
      end
    end
    #0.001 check("at reset");
    #50    check("in reset");

    // The x and z clocks are left in reset, since a released counter on an unknown clock may count.
    for (int unit = 0; unit < UNITS; unit++)
      if (unit % MODES != 2 && unit % MODES != 3) begin
        pd[unit]  = 1'b0;
        por[unit] = 1'b0;
      end
    #0.001 check("at release");
    #(4 * 2 * HALF_PERIOD) check("while counting");
    #(8 * 2 * HALF_PERIOD) check("after counting");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
