// Reset test of the band and trim decoder: no output may stay unknown once the pins are driven.
//
// The decoder has no reset; its outputs must follow the pins from power-up.  Each check is an
// instance of its own, so that every one starts from the power-up state (every net X):
//   power-up:  32 instances, the pins driven to one code each from time 0;
//   release:   160 instances, one for each code c and pin p: the other four pins driven to c
//              from time 0, pin p held at X, then at 5 ns driven to its value in c (X to 0
//              and X to 1, with every combination of the other pins).
// At 6 ns (1 ns after the released pins are driven; the cell models have zero delay) every
// output bit that is X or Z is counted and printed (UNKNOWN lines), then
//   SUMMARY reset checks <instances checked> unknown <unknown output bits>
`timescale 1ns/1ps

module tb_reset;
  import decoder_ref_pkg::*;

  int checks = 0;
  int unknown = 0;

  // Count the unknown bits of one instance's output word.
  task automatic count(input logic [NOUT-1:0] y, input logic [4:0] c, input string how);
    checks++;
    for (int i = 0; i < NOUT; i++) begin
      if (y[i] === 1'bx || y[i] === 1'bz) begin
        unknown++;
        $display("UNKNOWN band %0d trim %0d (%s): %s is %b", c[4:3], c[2:0], how, out_name(i), y[i]);
      end
    end
  endtask

  for (genvar c = 0; c < 32; c++) begin : g_powerup
    wire [4:0]      pins = 5'(c);
    wire [NOUT-1:0] y;
    decoder dut (
      .band(pins[4:3]), .trim(pins[2:0]),
      .sl(y[47:45]), .slb(y[44:42]), .sg(y[41:39]), .sgb(y[38:36]),
      .tc(y[35:24]), .tcb(y[23:12]), .trb(y[11:0])
    );
    initial #6 count(y, 5'(c), "driven from power-up");
  end

  for (genvar c = 0; c < 32; c++) begin : g_release
    for (genvar p = 0; p < 5; p++) begin : g_pin
      logic [4:0]     pins;
      wire [NOUT-1:0] y;
      decoder dut (
        .band(pins[4:3]), .trim(pins[2:0]),
        .sl(y[47:45]), .slb(y[44:42]), .sg(y[41:39]), .sgb(y[38:36]),
        .tc(y[35:24]), .tcb(y[23:12]), .trb(y[11:0])
      );
      initial begin
        logic [4:0] start;
        start    = 5'(c);
        start[p] = 1'bx;
        pins     = start;
        #5 pins  = 5'(c);
        #1 count(y, 5'(c), {pin_name(p), " released from X"});
      end
    end
  end

  initial begin
    #10;
    $display("SUMMARY reset checks %0d unknown %0d", checks, unknown);
    $finish;
  end
endmodule
