// Test case for benches/logic_bench.py: a decoder with one logic slip, which its bench must
// report as failures.  The trim complement ignores the band: tcb[3*s + k] = ~trim[k] in every
// segment, so the PMOS trim sub-units (the termination's, and the capacitor units') of the
// segments that are off are switched on whenever their trim bit is 1 (bands 1..3, trim codes
// other than 0).  Everything else follows the decoder's rules.
module decoder (
    input  logic [1:0]  band,
    input  logic [2:0]  trim,
    input  logic        pd,
    output logic [2:0]  sl,
    output logic [2:0]  slb,
    output logic [2:0]  sg,
    output logic [2:0]  sgb,
    output logic [11:0] tc,
    output logic [11:0] tcb,
    output logic        pdo,
    output logic        pdb
);
    logic [3:0] seg_on;
    assign seg_on = band == 2'd0 ? 4'b1111 : band == 2'd1 ? 4'b0111 :
                    band == 2'd2 ? 4'b0011 : 4'b0001;
    assign sl  = seg_on[3:1] & ~{3{pd}};
    assign slb = ~sl;
    assign sg  = seg_on[3:1];
    assign sgb = ~sg;
    for (genvar s = 0; s < 4; s++) begin : g_seg
        assign tc[3*s +: 3]  = seg_on[s] ? trim : 3'b000;
        assign tcb[3*s +: 3] = ~trim;                        // the slip: seg_on[s] left out
    end
    assign pdo = pd;
    assign pdb = ~pd;
endmodule
