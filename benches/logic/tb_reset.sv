// Reset test of the band and trim decoder: no output may stay unknown once the pins are driven.
//
// The decoder has no reset; its outputs must follow the pins from power-up.  Each check is an
// instance of its own, so that every one starts from the power-up state (every net X):
//   power-up:  64 instances, the pins driven to one code {pd, band, trim} each from time 0;
//   release:   384 instances, one for each code c and pin p: the other five pins driven to c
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
  task automatic count(input logic [NOUT-1:0] y, input logic [5:0] c, input string how);
    checks++;
    for (int i = 0; i < NOUT; i++) begin
      if (y[i] === 1'bx || y[i] === 1'bz) begin
        unknown++;
        $display("UNKNOWN pd %0d band %0d trim %0d (%s): %s is %b", c[5], c[4:3], c[2:0], how,
                 out_name(i), y[i]);
      end
    end
  endtask

  for (genvar c = 0; c < 64; c++) begin : g_powerup
    wire [5:0]      pins = 6'(c);
    wire [NOUT-1:0] y;
    decoder dut (
      .band(pins[4:3]), .trim(pins[2:0]), .pd(pins[5]),
      .sl(y[37:35]), .slb(y[34:32]), .sg(y[31:29]), .sgb(y[28:26]),
      .tc(y[25:14]), .tcb(y[13:2]), .pdo(y[1]), .pdb(y[0])
    );
    initial #6 count(y, 6'(c), "driven from power-up");
  end

  for (genvar c = 0; c < 64; c++) begin : g_release
    for (genvar p = 0; p < 6; p++) begin : g_pin
      logic [5:0]     pins;
      wire [NOUT-1:0] y;
      decoder dut (
        .band(pins[4:3]), .trim(pins[2:0]), .pd(pins[5]),
        .sl(y[37:35]), .slb(y[34:32]), .sg(y[31:29]), .sgb(y[28:26]),
        .tc(y[25:14]), .tcb(y[13:2]), .pdo(y[1]), .pdb(y[0])
      );
      initial begin
        logic [5:0] start;
        start    = 6'(c);
        start[p] = 1'bx;
        pins     = start;
        #5 pins  = 6'(c);
        #1 count(y, 6'(c), {pin_name(p), " released from X"});
      end
    end
  end

  initial begin
    #10;
    $display("SUMMARY reset checks %0d unknown %0d", checks, unknown);
    $finish;
  end
endmodule
