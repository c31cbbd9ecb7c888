// Self-checking bench of the band and trim decoder (any implementation of module decoder:
// the gate-level netlist with the kit's cell models, or the RTL).
//
// Every one of the 64 codes {pd, band, trim} is applied, and from each code every one of the
// six pins is toggled and put back, so that each of the 384 single-pin changes is made in both
// directions.  After every change (1 ns to settle; the cell models have zero delay) all 38
// output bits are compared with the reference (decoder_ref.sv) by case inequality, so an X or
// Z output is a failure too.
// Prints one FAIL line for each wrong output bit, then
//   SUMMARY logic checks <applied codes> failures <wrong output bits>
`timescale 1ns/1ps

module tb_logic;
  import decoder_ref_pkg::*;

  logic [5:0]  code;                 // {pd, band, trim}
  wire  [2:0]  sl, slb, sg, sgb;
  wire  [11:0] tc, tcb;
  wire         pdo, pdb;

  decoder dut (
    .band(code[4:3]), .trim(code[2:0]), .pd(code[5]),
    .sl(sl), .slb(slb), .sg(sg), .sgb(sgb), .tc(tc), .tcb(tcb), .pdo(pdo), .pdb(pdb)
  );

  int checks = 0;
  int failures = 0;

  task automatic apply(input logic [5:0] c, input string how);
    logic [NOUT-1:0] got, want;
    code = c;
    #1;
    got  = {sl, slb, sg, sgb, tc, tcb, pdo, pdb};
    want = expected(c);
    checks++;
    for (int i = 0; i < NOUT; i++) begin
      if (got[i] !== want[i]) begin
        failures++;
        $display("FAIL pd %0d band %0d trim %0d (%s): %s is %b, expected %b",
                 c[5], c[4:3], c[2:0], how, out_name(i), got[i], want[i]);
      end
    end
  endtask

  initial begin
    for (int c = 0; c < 64; c++) begin
      apply(c[5:0], "code applied");
      for (int p = 0; p < 6; p++) begin
        apply(c[5:0] ^ (6'd1 << p), {pin_name(p), " toggled"});
        apply(c[5:0], {pin_name(p), " restored"});
      end
    end
    $display("SUMMARY logic checks %0d failures %0d", checks, failures);
    $finish;
  end
endmodule
