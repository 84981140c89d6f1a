// Behavioural model of the thoram 6T bit cell, which behaves at its ports as the transistor cell.
// While WL is high, BL low with BLB high writes a 0 and BL high with BLB low writes a 1. Both
// high is a read, in which the cell keeps its value and pulls the bitline on its 0 side at pull
// strength, so it beats a weak precharge and loses to a strong driver. Any other bitline level,
// an unknown wordline, a missing supply or a write cut shorter than LEAST_PULSE leaves Q unknown.

`timescale 1ps/1ps

module thoram_bitcell #(
    // least write pulse in ps between the wordline's 50% points: the worst over the five corners
    // and the four column supply levels with VDD 1.8 V at 27 C (at ss and fs with the column at
    // 1.944 V), from least_pulse_ps in doc/write_pulse.toml (`make write-pulse`) rounded up to a
    // whole ps; at 125 C the cell needs a longer pulse
    parameter LEAST_PULSE = 61
) (
    inout wire BL,
    inout wire BLB,
    input wire WL
`ifdef USE_POWER_PINS
    ,
    inout wire VDDC,
    inout wire VSS
`endif
);

`ifndef USE_POWER_PINS
    supply1 VDDC;
    supply0 VSS;
`endif

    reg q = 1'bx;
    reg writing = 1'b0;
    time write_start = 0;

    // The pull starts only once the cell has seen the bitlines, so that a testbench which
    // keeps a bitline's charge in a register never takes the cell's own pull for that charge.
    reg pulling = 1'b0;
    assign (pull0, highz1) BL = pulling ? q : 1'bz;
    assign (pull0, highz1) BLB = pulling ? ~q : 1'bz;

    // level set by the other drivers of a bitline
    function external;
        input resolved;
        input integer drivers;
        input integer zeros;
        input integer ones;
        begin
            if (drivers == 0)
                external = 1'bz;
            else if (zeros == drivers)
                external = 1'b0;
            else if (ones == drivers)
                external = 1'b1;
            else
                external = resolved;
        end
    endfunction

    integer forced, drivers, zeros, ones, unknowns, counted;
    reg bl_level, blb_level, reading, next;

    always @(BL or BLB or WL or VDDC or VSS) begin
        if (VDDC !== 1'b1 || VSS !== 1'b0) begin
            q = 1'bx;
            writing = 1'b0;
            pulling = WL === 1'b1;
        end
        else if (WL === 1'b1) begin
            // The cell's own pull hides what else drives its 0 side, so we count the drivers and
            // take the cell's out. A driver that changes without changing the net's level (BL
            // released to Z while the cell pulls it low) is seen at the next edge of WL, BL or BLB.
            counted = $countdrivers(BL, forced, drivers, zeros, ones, unknowns);
            bl_level = external(BL, drivers - (pulling && q !== 1'b1), zeros - (pulling && q === 1'b0),
                                ones);
            counted = $countdrivers(BLB, forced, drivers, zeros, ones, unknowns);
            blb_level = external(BLB, drivers - (pulling && q !== 1'b0),
                                 zeros - (pulling && q === 1'b1), ones);

            reading = bl_level === 1'b1 && blb_level === 1'b1;
            if (bl_level === 1'b0 && blb_level === 1'b1)
                next = 1'b0;
            else if (bl_level === 1'b1 && blb_level === 1'b0)
                next = 1'b1;
            else if (reading)
                next = q;
            else
                next = 1'bx;

            // Only a write of a new value must last LEAST_PULSE, and one cut short by WL or a read leaves X.
            if (writing && $time - write_start < LEAST_PULSE && reading)
                next = 1'bx;

            if (next !== q) begin
                writing = next === 1'b0 || next === 1'b1;
                write_start = $time;
                q = next;
            end
            pulling = 1'b1;
        end
        else begin
            if (WL !== 1'b0 || (writing && $time - write_start < LEAST_PULSE))
                q = 1'bx;
            writing = 1'b0;
            pulling = 1'b0;
        end
    end
endmodule
