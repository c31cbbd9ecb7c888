// Reference model of the PUFFIN-LADDER band and trim decoder, for the benches in this folder.
//
// Written from the decoder's stated rules (rtl/decoder.sv, header), not from its code:
//   band 0..3 selects 600, 700, 850, 1000 MHz;
//   five Gm slices, slice k on when k < 5 - band; slices 0 and 1 are always on, sl[i]
//   enables slice i + 2;
//   every bank is a base segment s0 (always on) plus s1..s3 as a thermometer: s1 for
//   band <= 2, s2 for band <= 1, s3 for band == 0; sg[i] enables s(i + 1);
//   trim sub-unit k (weight 2^k) of segment s: tc[3*s + k] = on(s) & trim[k];
//   slb, sgb, tcb are the complements of sl, sg, tc;
//   pd = 1 (power-down) holds every sl at 0 and leaves sg and tc as the band and trim give
//   them; pdo = pd and pdb = ~pd.
// The outputs are one 38-bit word, {sl, slb, sg, sgb, tc, tcb, pdo, pdb}, msb first; the code
// word is {pd, band, trim}.

package decoder_ref_pkg;

  localparam int NOUT = 38;

  // Expected outputs for one code, code = {pd, band, trim}.
  function automatic logic [NOUT-1:0] expected(input logic [5:0] code);
    logic        pd;
    logic [1:0]  band;
    logic [2:0]  trim;
    int          slices, segments;  // how many slices and bank segments are on
    logic [2:0]  sl, sg;
    logic [11:0] tc;
    pd   = code[5];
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
      sl[i] = (i + 2 < slices) && !pd;                // slice i + 2, off in power-down
      sg[i] = (i + 1 < segments);                     // segment s(i + 1)
    end
    for (int s = 0; s < 4; s++) begin
      for (int k = 0; k < 3; k++) begin
        if (s < segments)
          tc[3*s + k] = trim[k];                      // sub-unit in when its bit is 1
        else
          tc[3*s + k] = 1'b0;                         // segment off: every switch of it open
      end
    end
    return {sl, ~sl, sg, ~sg, tc, ~tc, pd, ~pd};
  endfunction

  // Name of bit i of the output word.
  function automatic string out_name(input int i);
    if (i >= 35) return $sformatf("sl[%0d]", i - 35);
    if (i >= 32) return $sformatf("slb[%0d]", i - 32);
    if (i >= 29) return $sformatf("sg[%0d]", i - 29);
    if (i >= 26) return $sformatf("sgb[%0d]", i - 26);
    if (i >= 14) return $sformatf("tc[%0d]", i - 14);
    if (i >= 2) return $sformatf("tcb[%0d]", i - 2);
    if (i == 1) return "pdo";
    return "pdb";
  endfunction

  // Name of input pin p of the code word {pd, band, trim}.
  function automatic string pin_name(input int p);
    if (p == 5) return "pd";
    if (p >= 3) return $sformatf("band[%0d]", p - 3);
    return $sformatf("trim[%0d]", p);
  endfunction

endpackage
