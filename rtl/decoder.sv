// PUFFIN-LADDER band and trim decoder.
//
// Purely combinational, static pins: no clock, no reset.
//   band[1:0]: 0 -> 600 MHz, 1 -> 700 MHz, 2 -> 850 MHz, 3 -> 1000 MHz
//   trim[2:0]: 0..7, mid code 4; a higher code adds capacitance.
//   pd:        1 -> power-down.
//
// Gm slices: slice k (k = 0..4) is on when k < 5 - band and pd is 0. Slices 0
// and 1 have no enable (the bias block and the common-mode loop turn them off in
// power-down); sl[i] enables slice i + 2.
// Bank segments: every bank is a base segment s0 (always on) plus band
// segments s1..s3 added as a thermometer: s1 for band <= 2, s2 for band <= 1,
// s3 for band == 0. sg[i] enables segment s(i + 1). sg equals sl logically;
// the two are kept as separate nets because they drive different loads.
// Trim sub-units (weights 1, 2, 4): tc[3*s + k] = seg_on(s) & trim[k], for the
// capacitor banks' NMOS switches; its complement tcb also gates the termination's
// PMOS trim sub-units, so the termination conductance rises with the code, as the
// capacitance does.
// The banks keep band and trim in power-down (sg, tc do not depend on pd): every
// ladder node sits at vss then, so they draw nothing, and the ladder is set for
// its band the moment pd falls.
// Power-down lines: pdo = pd, buffered, and pdb = ~pd, for the power-down
// switches of the bias block, the common-mode loop and the output followers.
// Every enable comes in both polarities where a switch needs it: slb, sgb, tcb
// are the complements of sl, sg, tc.

module decoder (
    input  logic [1:0]  band,
    input  logic [2:0]  trim,
    input  logic        pd,    // power-down, active high
    output logic [2:0]  sl,    // slice 2..4 enables, to NMOS tail / PMOS load switches
    output logic [2:0]  slb,   // complements of sl
    output logic [2:0]  sg,    // bank segment s1..s3 enables (NMOS cap switches)
    output logic [2:0]  sgb,   // complements of sg (PMOS shunt-G and termination switches)
    output logic [11:0] tc,    // capacitor trim sub-unit enables, index 3*s + k
    output logic [11:0] tcb,   // complements of tc (PMOS cap-unit and termination trim switches)
    output logic        pdo,   // pd, buffered (NMOS pull-downs, PMOS pass, output clamps)
    output logic        pdb    // complement of pd (PMOS pull-ups, NMOS passes)
);

    logic [3:0] seg_on;  // segment s0..s3 on

    assign seg_on[0] = 1'b1;
    assign seg_on[1] = (band <= 2'd2);
    assign seg_on[2] = (band <= 2'd1);
    assign seg_on[3] = (band == 2'd0);

    for (genvar k = 2; k <= 4; k++) begin : g_slice
        assign sl[k-2] = (k < 5 - band) & ~pd;
    end
    assign slb = ~sl;

    assign sg  = seg_on[3:1];
    assign sgb = ~sg;

    for (genvar s = 0; s < 4; s++) begin : g_seg
        for (genvar k = 0; k < 3; k++) begin : g_bit
            assign tc[3*s + k] = seg_on[s] & trim[k];
        end
    end
    assign tcb = ~tc;

    assign pdo = pd;
    assign pdb = ~pd;

endmodule
