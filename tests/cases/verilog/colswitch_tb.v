// Port cases of thoram_colswitch, "name VDDC" a line, for tests/test_colswitch_verilog.py
`timescale 1ps/1ps

module colswitch_tb;
    reg [4:1] rail_level = 4'b1111;
    reg [4:1] select_level = 4'b1111;
    reg vss_level = 1'b0;
    wire [4:1] rail = rail_level;
    wire [4:1] select = select_level;
    wire vss = vss_level;
    wire vddc;

    // Connected by position, so that a port out of order shows in the cases.
`ifdef USE_POWER_PINS
    thoram_colswitch colswitch (rail[1], rail[2], rail[3], rail[4],
                                select[1], select[2], select[3], select[4], vddc, vss);
`else
    thoram_colswitch colswitch (rail[1], rail[2], rail[3], rail[4],
                                select[1], select[2], select[3], select[4], vddc);
`endif

    time select_edge = 0;
    time vddc_edge = 0;
    integer vddc_edges = 0;

    always @(vddc) begin
        vddc_edge = $time;
        vddc_edges = vddc_edges + 1;
    end

    task apply(input [4:1] rails, input [4:1] selects);
        begin
            rail_level = rails;
            select_level = selects;
            #10;
        end
    endtask

    task show(input string name);
        $display("%0s %b", name, vddc);
    endtask

    // change of selection, printed as VDDC, the ps from the select edge to the last VDDC edge
    // and the number of VDDC edges
    task change(input string name, input [4:1] selects);
        begin
            vddc_edges = 0;
            select_edge = $time;
            select_level = selects;
            #10 $display("%0s %b %0d %0d", name, vddc, $signed(vddc_edge - select_edge), vddc_edges);
        end
    endtask

    // the select pattern with only select k low
    function [4:1] only(input integer k);
        only = ~(4'b0001 << (k - 1));
    endfunction

    integer k, other;

    initial begin
        // one-hot selections, the selected rail set apart from the other three
        for (k = 1; k <= 4; k = k + 1) begin
            apply(~only(k), only(k));
            show($sformatf("select_%0d_rail_high", k));
            apply(only(k), only(k));
            show($sformatf("select_%0d_rail_low", k));
            apply(4'bxxxx, only(k));
            rail_level[k] = 1'b1;
            #10 show($sformatf("select_%0d_other_rails_x", k));
        end

        // Every bad pattern runs with all rails high, so that only the selection can give X.
        apply(4'b1111, 4'b1111);
        show("none_low");
        for (k = 1; k <= 4; k = k + 1)
            for (other = k + 1; other <= 4; other = other + 1) begin
                apply(4'b1111, only(k) & only(other));
                show($sformatf("pair_%0d_%0d_low", k, other));
            end
        for (k = 1; k <= 4; k = k + 1) begin
            apply(4'b1111, ~only(k));
            show($sformatf("only_%0d_high", k));
        end
        apply(4'b1111, 4'b0000);
        show("all_low");

        // unknown selects, alone and beside a low select
        for (k = 1; k <= 4; k = k + 1) begin
            other = k % 4 + 1;
            apply(4'b1111, 4'b1111);
            select_level[k] = 1'bx;
            #10 show($sformatf("select_%0d_x_alone", k));
            apply(4'b1111, only(other));
            select_level[k] = 1'bx;
            #10 show($sformatf("select_%0d_x_beside_low", k));
            apply(4'b1111, 4'b1111);
            select_level[k] = 1'bz;
            #10 show($sformatf("select_%0d_z_alone", k));
            apply(4'b1111, only(other));
            select_level[k] = 1'bz;
            #10 show($sformatf("select_%0d_z_beside_low", k));
        end

        // unknown selected rail
        for (k = 1; k <= 4; k = k + 1) begin
            apply(4'b1111, only(k));
            rail_level[k] = 1'bx;
            #10 show($sformatf("rail_%0d_x", k));
            apply(4'b1111, only(k));
            rail_level[k] = 1'bz;
            #10 show($sformatf("rail_%0d_z", k));
        end

        // changes of selection between V1 low and V4 high
        apply(4'b1000, only(1));
        change("change_1_to_4", only(4));
        change("change_4_to_1", only(1));

`ifdef USE_POWER_PINS
        apply(4'b1111, only(1));
        vss_level = 1'bx;
        #10 show("vss_x");
        vss_level = 1'bz;
        #10 show("vss_z");
        vss_level = 1'b0;
        #10 show("vss_restored");
`endif
        $finish;
    end
endmodule
