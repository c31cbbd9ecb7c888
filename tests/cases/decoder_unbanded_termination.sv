// Test case for benches/logic_bench.py: a decoder with one logic slip, which its bench must
// report as failures.  The termination trim ignores the band: trb[3*s + k] = trim[k] in every
// segment, so the sub-units of the segments that are off are switched on whenever their trim bit
// is 0 (bands 1..3, trim codes other than 7).  Everything else follows the decoder's rules.
module decoder (
    input  logic [1:0]  band,
    input  logic [2:0]  trim,
    output logic [2:0]  sl,
    output logic [2:0]  slb,
    output logic [2:0]  sg,
    output logic [2:0]  sgb,
    output logic [11:0] tc,
    output logic [11:0] tcb,
    output logic [11:0] trb
);
    logic [3:0] seg_on;
    assign seg_on = band == 2'd0 ? 4'b1111 : band == 2'd1 ? 4'b0111 :
                    band == 2'd2 ? 4'b0011 : 4'b0001;
    assign sl  = seg_on[3:1];
    assign slb = ~sl;
    assign sg  = seg_on[3:1];
    assign sgb = ~sg;
    for (genvar s = 0; s < 4; s++) begin : g_seg
        assign tc[3*s +: 3]  = seg_on[s] ? trim : 3'b000;
        assign trb[3*s +: 3] = trim;                         // the slip: seg_on[s] left out
    end
    assign tcb = ~tc;
endmodule
