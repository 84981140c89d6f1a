import subprocess
from pathlib import Path

import pytest

from thoram import column

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "thoram_bitcell.v"
TRANSISTOR_READS = Path(__file__).parent / "cases" / "column_reads_tt.txt"


def column_bench(schedule):
    """Column of 16 models with a weak precharge, strong write drivers and the bench's schedule.

    Every edge of the analog stimulus becomes a step at its 50% point. Icarus has no trireg,
    so the charge left on a bitline that nothing drives is kept in a register beside it, and
    the sense amplifier reads that register.
    """
    events = []
    for signal, corners in column.waveforms(schedule).items():
        name = f"wl[{signal[2:]}]" if signal.startswith("wl") else signal
        for (time, level), (_, previous) in zip(corners[1:], corners[:-1]):
            if level != previous:
                events.append((time - column.EDGE // 2, f"{name} = 1'b{level};"))
    for read in column.reads(schedule):
        events.append((read.sample, f'$display("read %0d %b", {read.cycle}, sensed);'))
    events.sort(key=lambda event: event[0])

    lines = [
        "`timescale 1ps/1ps",
        "module column_tb;",
        "    reg precharge_n = 1'b0;",
        "    reg write_zero = 1'b0;",
        "    reg write_one = 1'b0;",
        "    reg sense_enable = 1'b0;",
        "    reg [15:0] wl = 16'b0;",
        "    reg sensed = 1'bx;",
        "    reg bl_charge = 1'bx;",
        "    reg blb_charge = 1'bx;",
        "    wire bl, blb;",
        "    supply1 vddc;",
        "    supply0 vss;",
        "",
        "    assign (weak0, weak1) bl = precharge_n ? 1'bz : 1'b1;",
        "    assign (weak0, weak1) blb = precharge_n ? 1'bz : 1'b1;",
        "    assign (strong0, strong1) bl = write_zero ? 1'b0 : 1'bz;",
        "    assign (strong0, strong1) blb = write_one ? 1'b0 : 1'bz;",
        "",
        "    genvar row;",
        "    generate",
        "        for (row = 0; row < 16; row = row + 1) begin : rows",
        "            thoram_bitcell bitcell (.BL(bl), .BLB(blb), .WL(wl[row]), .VDDC(vddc), .VSS(vss));",
        "        end",
        "    endgenerate",
        "",
        "    always @(bl)",
        "        if (bl === 1'b0 || bl === 1'b1) bl_charge = bl;",
        "    always @(blb)",
        "        if (blb === 1'b0 || blb === 1'b1) blb_charge = blb;",
        "",
        "    always @(posedge sense_enable)",
        "        sensed = (bl_charge === 1'b1 && blb_charge === 1'b0) ? 1'b1",
        "                 : (bl_charge === 1'b0 && blb_charge === 1'b1) ? 1'b0 : 1'bx;",
        "",
        "    initial begin",
    ]
    now = 0
    for time, statement in events:
        if time > now:
            lines.append(f"        #{time - now};")
            now = time
        lines.append(f"        {statement}")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def icarus_reads(folder, schedule):
    bench = folder / "column_tb.v"
    bench.write_text(column_bench(schedule))
    compiled = folder / "column_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    reads = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "read":
            reads[int(fields[1])] = fields[2]
    return reads


def transistor_reads():
    lines = TRANSISTOR_READS.read_text().splitlines()
    assert lines[0].startswith("# reads of benches/column.sp at tt")
    rows = [line.split() for line in lines if not line.startswith("#")]
    return [(int(cycle), kind, int(cell), int(written), read)
            for cycle, kind, cell, written, read in rows]


def test_stored_reads_follow_the_schedule():
    expected = [(read.cycle, read.kind, read.cell, read.value)
                for read in column.reads(column.operations())]
    assert [row[:4] for row in transistor_reads()] == expected


def test_model_reads_as_the_transistor_column(tmp_path):
    reads = icarus_reads(tmp_path, column.operations())
    stored = transistor_reads()
    assert len(reads) == len(stored) == 34
    mismatches = [(cycle, kind, cell, read, reads[cycle])
                  for cycle, kind, cell, _, read in stored if reads[cycle] != read]
    assert not mismatches


def test_model_reads_as_written(tmp_path):
    schedule = column.operations()
    reads = icarus_reads(tmp_path, schedule)
    assert all(reads[read.cycle] == str(read.value) for read in column.reads(schedule))


@pytest.mark.parametrize("driver", ["write_zero", "write_one"])
def test_a_write_without_its_driver_is_read_wrong(tmp_path, driver):
    # dropping one driver leaves the cells at their old value or unknown, which the
    # comparison must see
    schedule = column.operations()
    text = column_bench(schedule)
    broken = "\n".join(line for line in text.splitlines()
                       if not line.strip().startswith(f"{driver} = 1'b1"))
    bench = tmp_path / "column_tb.v"
    bench.write_text(broken)
    compiled = tmp_path / "column_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    reads = dict(line.split()[1:] for line in output.stdout.splitlines() if line.startswith("read"))
    wrong = [read for read in column.reads(schedule) if reads[str(read.cycle)] != str(read.value)]
    assert wrong


STRENGTHS = """\
`timescale 1ps/1ps
module strengths_tb;
    reg precharge = 1'b0;
    reg write_zero = 1'b0;
    reg write_one = 1'b0;
    reg wl = 1'b0;
    wire bl, blb;
    supply1 vddc;
    supply0 vss;

    assign (weak0, weak1) bl = precharge ? 1'b1 : 1'bz;
    assign (weak0, weak1) blb = precharge ? 1'b1 : 1'bz;
    assign (strong0, strong1) bl = write_zero ? 1'b0 : 1'bz;
    assign (strong0, strong1) blb = write_one ? 1'b0 : 1'bz;

    thoram_bitcell bitcell (.BL(bl), .BLB(blb), .WL(wl), .VDDC(vddc), .VSS(vss));

    initial begin
        write_zero = 1'b1; #10 wl = 1'b1; #10 wl = 1'b0; #10 write_zero = 1'b0;
        // a weak precharge with the wordline high must lose to the cell
        #10 precharge = 1'b1; #10 wl = 1'b1;
        #10 $display("precharged %b %b %b", bl, blb, bitcell.q);
        #10 wl = 1'b0; precharge = 1'b0;
        #10 write_one = 1'b1; #10 wl = 1'b1;
        #10 $display("written %b %b %b", bl, blb, bitcell.q);
        #10 wl = 1'b0; write_one = 1'b0;
        #10 $display("held %b", bitcell.q);
        $finish;
    end
endmodule
"""


def test_cell_beats_precharge_and_loses_to_driver(tmp_path):
    bench = tmp_path / "strengths_tb.v"
    bench.write_text(STRENGTHS)
    compiled = tmp_path / "strengths_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    lines = [line for line in output.stdout.splitlines() if not line.startswith(str(bench))]
    assert lines[:3] == ["precharged 0 1 0", "written 1 0 1", "held 1"]
