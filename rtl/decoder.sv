// PUFFIN-LADDER band and trim decoder.
//
// Purely combinational, static pins: no clock, no reset.
//   band[1:0]: 0 -> 600 MHz, 1 -> 700 MHz, 2 -> 850 MHz, 3 -> 1000 MHz
//   trim[2:0]: 0..7, mid code 4; a higher code adds capacitance.
//
// Gm slices: slice k (k = 0..4) is on when k < 5 - band. Slices 0 and 1 are
// always on and have no output; sl[i] enables slice i + 2.
// Bank segments: every bank is a base segment s0 (always on) plus band
// segments s1..s3 added as a thermometer: s1 for band <= 2, s2 for band <= 1,
// s3 for band == 0. sg[i] enables segment s(i + 1). sg equals sl logically;
// the two are kept as separate nets because they drive different loads.
// Capacitor trim sub-units (weights 1, 2, 4): tc[3*s + k] = seg_on(s) & trim[k].
// Termination trim sub-units, active-low PMOS gates, driven by the inverted
// trim bits (termination conductance falls as the code rises):
//   trb[3*s + k] = ~(seg_on(s) & ~trim[k]).
// Every enable comes in both polarities where a switch needs it: slb, sgb, tcb
// are the complements of sl, sg, tc.

module decoder (
    input  logic [1:0]  band,
    input  logic [2:0]  trim,
    output logic [2:0]  sl,    // slice 2..4 enables, to NMOS tail / PMOS load switches
    output logic [2:0]  slb,   // complements of sl
    output logic [2:0]  sg,    // bank segment s1..s3 enables (NMOS cap switches)
    output logic [2:0]  sgb,   // complements of sg (PMOS shunt-G and termination switches)
    output logic [11:0] tc,    // capacitor trim sub-unit enables, index 3*s + k
    output logic [11:0] tcb,   // complements of tc
    output logic [11:0] trb    // termination trim sub-unit enables, active low
);

    logic [3:0] seg_on;  // segment s0..s3 on

    assign seg_on[0] = 1'b1;
    assign seg_on[1] = (band <= 2'd2);
    assign seg_on[2] = (band <= 2'd1);
    assign seg_on[3] = (band == 2'd0);

    for (genvar k = 2; k <= 4; k++) begin : g_slice
        assign sl[k-2] = (k < 5 - band);
    end
    assign slb = ~sl;

    assign sg  = seg_on[3:1];
    assign sgb = ~sg;

    for (genvar s = 0; s < 4; s++) begin : g_seg
        for (genvar k = 0; k < 3; k++) begin : g_bit
            assign tc[3*s + k]  = seg_on[s] & trim[k];
            assign trb[3*s + k] = ~(seg_on[s] & ~trim[k]);
        end
    end
    assign tcb = ~tc;

endmodule
