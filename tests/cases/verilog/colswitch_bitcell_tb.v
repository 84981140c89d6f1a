// A bit cell on the switch's VDDC, "name Q" a line, for tests/test_colswitch_verilog.py
`timescale 1ps/1ps

module colswitch_bitcell_tb;
    localparam LONG = 1000;

    reg [4:1] rail_level = 4'b1111;
    reg [4:1] select_level = 4'b1110;
    wire [4:1] rail = rail_level;
    wire [4:1] select = select_level;
    supply0 vss;
    wire vddc;

    reg wl = 1'b0;
    reg bl_drive = 1'bz;
    reg blb_drive = 1'bz;
    reg precharge = 1'b0;
    wire bl, blb;

    assign bl = bl_drive;
    assign blb = blb_drive;
    assign (weak0, weak1) bl = precharge ? 1'b1 : 1'bz;
    assign (weak0, weak1) blb = precharge ? 1'b1 : 1'bz;

    thoram_colswitch colswitch (.V1(rail[1]), .V2(rail[2]), .V3(rail[3]), .V4(rail[4]),
                                .S1B(select[1]), .S2B(select[2]), .S3B(select[3]), .S4B(select[4]),
                                .VDDC(vddc), .VSS(vss));
    thoram_bitcell bitcell (.BL(bl), .BLB(blb), .WL(wl), .VDDC(vddc), .VSS(vss));

    task release_bitlines;
        begin
            bl_drive = 1'bz;
            blb_drive = 1'bz;
            precharge = 1'b0;
        end
    endtask

    task pulse(input bl_value, input blb_value);
        begin
            bl_drive = bl_value;
            blb_drive = blb_value;
            #10 wl = 1'b1;
            #LONG wl = 1'b0;
            #10 release_bitlines;
            #10;
        end
    endtask

    task store(input value);
        pulse(value, ~value);
    endtask

    task show(input string name);
        $display("%0s %b", name, bitcell.q);
    endtask

    function [4:1] only(input integer k);
        only = ~(4'b0001 << (k - 1));
    endfunction

    // A good selection is held while the cell stores a 1, the bad pattern is applied for 10 ps,
    // and the good selection comes back before Q is shown.
    task upset(input string name, input [4:1] rails, input [4:1] selects);
        begin
            rail_level = 4'b1111;
            select_level = only(1);
            store(1'b1);
            rail_level = rails;
            select_level = selects;
            #10 rail_level = 4'b1111;
            select_level = only(1);
            #10 show(name);
        end
    endtask

    integer k;

    initial begin
        // writes and reads on every rail
        for (k = 1; k <= 4; k = k + 1) begin
            select_level = only(k);
            store(1'b0); show($sformatf("write_zero_rail_%0d", k));
            pulse(1'b1, 1'b1); show($sformatf("read_zero_rail_%0d", k));
            store(1'b1); show($sformatf("write_one_rail_%0d", k));
            pulse(1'b1, 1'b1); show($sformatf("read_one_rail_%0d", k));

            // the cell pulls its 0 side below a weak precharge
            store(1'b0);
            precharge = 1'b1;
            bl_drive = 1'b1;
            #10 wl = 1'b1;
            #10 bl_drive = 1'bz;
            #10 $display("weak_read_rail_%0d %b %b", k, bl, blb);
            wl = 1'b0;
            #10 release_bitlines;
            #10;
        end

        // bad selections and rails
        upset("none_low", 4'b1111, 4'b1111);
        upset("two_low", 4'b1111, 4'b1100);
        upset("all_low", 4'b1111, 4'b0000);
        upset("select_x", 4'b1111, 4'b111x);
        upset("select_z", 4'b1111, 4'b111z);
        upset("selected_rail_x", 4'b111x, only(1));
        upset("selected_rail_low", 4'b1110, only(1));
        upset("other_rail_x", 4'bxxx1, only(1));
        store(1'b0); show("written_after_upset");

        // A change in one assignment keeps Q. Make before break holds two selects low for 2 ps,
        // which leaves Q unknown.
        store(1'b1);
        select_level = only(4);
        #10 show("change_in_one_step");
        select_level = only(4) & only(1);
        #2 select_level = only(1);
        #10 show("change_make_before_break");
        $finish;
    end
endmodule
