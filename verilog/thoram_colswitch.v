// Behavioural model of the thoram column power switch, which feeds the column supply VDDC from
// one of the level rails V1 to V4. VDDC follows the rail whose active-low select is 0 while the
// other three are 1, and is unknown for any other select pattern, for a selected rail at X or Z
// and for a missing ground. The model knows only which rail is selected, not its level, and VDDC
// moves 1 ps after the select edge.

`timescale 1ps/1ps

module thoram_colswitch (
    inout wire V1,
    inout wire V2,
    inout wire V3,
    inout wire V4,
    input wire S1B,
    input wire S2B,
    input wire S3B,
    input wire S4B,
    output wire VDDC
`ifdef USE_POWER_PINS
    ,
    inout wire VSS
`endif
);

    // VSS only gives the selects their low level and passes no supply to VDDC, so it is a port
    // under USE_POWER_PINS alone and a supply0 otherwise, as in thoram_bitcell.
`ifndef USE_POWER_PINS
    supply0 VSS;
`endif

    wire [4:1] selects = {S4B, S3B, S2B, S1B};

    // selected rail
    wire rail = selects === 4'b1110 ? V1
              : selects === 4'b1101 ? V2
              : selects === 4'b1011 ? V3
              : selects === 4'b0111 ? V4
              : 1'bx;

    // The 1 ps inertial delay is no settle time. Icarus hands the bits of one select assignment to
    // the ports one at a time, and the zero-width X between them would clear every bit cell on VDDC.
    assign #1 VDDC = VSS === 1'b0 && (rail === 1'b0 || rail === 1'b1) ? rail : 1'bx;
endmodule
