// Test case for benches/logic_bench.py: a decoder whose slice 4 enable is held in a latch,
// which its reset test must report as unknown outputs.  The enable is written only outside the
// 1000 MHz band (an incomplete assignment), so it keeps its last value in band 3; that value is
// always 0 when band 3 is reached through the other bands, so the function is right on every
// path the bench takes, but after power-up in band 3 sl[2] and slb[2] stay unknown.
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
    logic       sl4;
    assign seg_on = band == 2'd0 ? 4'b1111 : band == 2'd1 ? 4'b0111 :
                    band == 2'd2 ? 4'b0011 : 4'b0001;
    always_latch begin
        if (band != 2'd3) sl4 = (band == 2'd0) & ~pd;        // the slip: band 3 not assigned
    end
    assign sl  = {sl4, seg_on[2:1] & ~{2{pd}}};
    assign slb = ~sl;
    assign sg  = seg_on[3:1];
    assign sgb = ~sg;
    for (genvar s = 0; s < 4; s++) begin : g_seg
        assign tc[3*s +: 3] = seg_on[s] ? trim : 3'b000;
    end
    assign tcb = ~tc;
    assign pdo = pd;
    assign pdb = ~pd;
endmodule
