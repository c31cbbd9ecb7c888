// Reference model of the PUFFIN-LADDER band and trim decoder, for the benches in this folder.
//
// Written from the decoder's stated rules (rtl/decoder.sv, header), not from its code:
//   band 0..3 selects 600, 700, 850, 1000 MHz;
//   five Gm slices, slice k on when k < 5 - band; slices 0 and 1 are always on, sl[i]
//   enables slice i + 2;
//   every bank is a base segment s0 (always on) plus s1..s3 as a thermometer: s1 for
//   band <= 2, s2 for band <= 1, s3 for band == 0; sg[i] enables s(i + 1);
//   capacitor trim sub-unit k (weight 2^k) of segment s: tc[3*s + k] = on(s) & trim[k];
//   termination trim sub-unit, active low: trb[3*s + k] = ~(on(s) & ~trim[k]);
//   slb, sgb, tcb are the complements of sl, sg, tc.
// The outputs are one 48-bit word, {sl, slb, sg, sgb, tc, tcb, trb}, msb first.

package decoder_ref_pkg;

  localparam int NOUT = 48;

  // Expected outputs for one code, code = {band, trim}.
  function automatic logic [NOUT-1:0] expected(input logic [4:0] code);
    logic [1:0]  band;
    logic [2:0]  trim;
    int          slices, segments;  // how many slices and bank segments are on
    logic [2:0]  sl, sg;
    logic [11:0] tc, trb;
    band = code[4:3];
    trim = code[2:0];
    // band table: slices on (of 5), bank segments on (s0 and its thermometer, of 4)
    case (band)
      2'd0:    begin slices = 5; segments = 4; end   //  600 MHz
      2'd1:    begin slices = 4; segments = 3; end   //  700 MHz
      2'd2:    begin slices = 3; segments = 2; end   //  850 MHz
      default: begin slices = 2; segments = 1; end   // 1000 MHz
    endcase
    for (int i = 0; i < 3; i++) begin
      sl[i] = (i + 2 < slices);                       // slice i + 2
      sg[i] = (i + 1 < segments);                     // segment s(i + 1)
    end
    for (int s = 0; s < 4; s++) begin
      for (int k = 0; k < 3; k++) begin
        if (s < segments) begin
          tc[3*s + k]  = trim[k];                     // capacitor sub-unit in when its bit is 1
          trb[3*s + k] = trim[k];                     // termination sub-unit on (low) when its bit is 0
        end else begin
          tc[3*s + k]  = 1'b0;                        // segment off: every switch of it open
          trb[3*s + k] = 1'b1;
        end
      end
    end
    return {sl, ~sl, sg, ~sg, tc, ~tc, trb};
  endfunction

  // Name of bit i of the output word.
  function automatic string out_name(input int i);
    if (i >= 45) return $sformatf("sl[%0d]", i - 45);
    if (i >= 42) return $sformatf("slb[%0d]", i - 42);
    if (i >= 39) return $sformatf("sg[%0d]", i - 39);
    if (i >= 36) return $sformatf("sgb[%0d]", i - 36);
    if (i >= 24) return $sformatf("tc[%0d]", i - 24);
    if (i >= 12) return $sformatf("tcb[%0d]", i - 12);
    return $sformatf("trb[%0d]", i);
  endfunction

  // Name of input pin p of the code word {band, trim}.
  function automatic string pin_name(input int p);
    if (p >= 3) return $sformatf("band[%0d]", p - 3);
    return $sformatf("trim[%0d]", p);
  endfunction

endpackage
