// Behavioural model of the thoram 6T bit cell.
// While WL is high the cell drives its stored value onto BL and its complement onto BLB
// at pull strength, so it overrides a weak precharge and loses to a strong write driver.
// When a bitline settles at the opposite of what the cell drives, something stronger holds
// it there, and the cell takes that value as a write. An unknown wordline or a missing
// supply leaves the stored value unknown.

`timescale 1ps/1ps

module thoram_bitcell (BL, BLB, WL, VDDC, VSS);
    inout BL;
    inout BLB;
    input WL;
    input VDDC;
    input VSS;

    reg q = 1'bx;
    reg bl_wins;
    reg blb_wins;

    assign (pull0, pull1) BL = (WL === 1'b1) ? q : 1'bz;
    assign (pull0, pull1) BLB = (WL === 1'b1) ? ~q : 1'bz;

    always @* begin
        bl_wins = (BL === 1'b0 || BL === 1'b1) && BL !== q;
        blb_wins = (BLB === 1'b0 || BLB === 1'b1) && BLB !== ~q;

        if (VDDC !== 1'b1 || VSS !== 1'b0)
            q = 1'bx;
        else if (WL === 1'b1) begin
            // both bitlines forced to the same level by stronger drivers
            if (bl_wins && blb_wins && BL === BLB)
                q = 1'bx;
            else if (bl_wins)
                q = BL;
            else if (blb_wins)
                q = ~BLB;
        end
        else if (WL !== 1'b0)
            q = 1'bx;
    end
endmodule
