"""Writes the made-up population and raw-file cases of tests/test_population.py.
Run from this folder: python3 make_cases.py"""
import numpy as np

# raw files: a two-point DC run of three vectors, as ngspice writes it in binary
header = ("Title: * made-up raw file for the population reader\n"
          "Date: Thu Dec 24 12:00:00  2026\n"
          "Plotname: DC transfer characteristic\n"
          "Flags: real\n"
          "No. Variables: 3\n"
          "No. Points: 2\n"
          "Variables:\n"
          "\t0\tv(v-sweep)\tvoltage\n"
          "\t1\ti(vb0)\tcurrent\n"
          "\t2\ti(vb1)\tcurrent\n"
          "Binary:\n")
data = np.array([[1.6, 1.0e-4, 1.1e-4], [1.604, 1.01e-4, 1.12e-4]], dtype="<f8")
open("two_points.raw", "wb").write(header.encode() + data.tobytes())
open("cut_short.raw", "wb").write(header.encode() + data.tobytes()[:-8])
open("no_binary.raw", "wb").write(header.replace("Binary:", "Values:").encode() + b"0 1.6\n")

# populations: three instances in two decks, read current rising 0.1 uA a grid point
grid = np.round(1.6 + 0.004 * np.arange(101), 6)
edges = (1.6, 1.656, 1.728, 1.8, 1.944, 2.0)
margins = (1.6, 1.656, 1.728, 1.8, 1.944)
fields = (["deck", "seed", "instance", "reference_ua"] + [f"read_ua_{v:.3f}" for v in grid]
          + [f"split_ps_{v:.3f}" for v in edges]
          + [f"snm_mv_{v:.3f}" for v in margins] + [f"trip_mv_{v:.3f}" for v in margins])
rows = []
for deck, instance, reference, base, split, snm, trip in [
        (0, 0, 53.5, 100.0, (62, 60, 57, 55, 51, 50), (170, 200, 240, 280, 340),
         (830, 800, 770, 740, 680)),
        (0, 1, 52.1, 90.0, (70, 68, 65, 62, 58, 57), (-40, -5, 30, 60, 120),
         (730, 700, 670, 640, 580)),
        (1, 0, 50.8, 110.0, (58, 56, 54, 52, 49, 48), (230, 260, 300, 330, 400),
         (790, 760, 730, 700, 640))]:
    current = [f"{base + 0.1 * k:.4f}" for k in range(len(grid))]
    rows.append(",".join(map(str, [deck, 20261224 + deck, instance, f"{reference:.6f}"] + current
                             + [f"{value:.3f}" for value in split]
                             + [f"{value:.2f}" for value in snm + trip])))
title = "# made-up population of three instances, written by `python3 make_cases.py` in tests/cases/study"
development = ("# development: capacitance_ff=28.0000 split_mv=100 "
               + " ".join(f"offset_ps_{v:.3f}=3.0000" for v in edges))
head = [title, development, ",".join(fields)]


def write(name, lines):
    open(name, "w").write("\n".join(lines) + "\n")


write("population.csv", head + rows)
write("truncated.csv", head + rows[:2] + [rows[2][:300]])
write("garbled.csv", head + rows[:2] + [rows[2].replace("50.800000", "50.8x0000")])
write("wrong_header.csv", [title, development, ",".join(fields[:-1] + ["trip_mv_2.000"])] + rows)
write("no_development.csv", [title, ",".join(fields)] + rows)
write("bad_development.csv", [title, development.replace("capacitance_ff=28.0000",
                                                         "capacitance_ff=-28")] + head[2:] + rows)
# one instance without read current at one grid point only, and one with a current but no split
one_point = rows[1].split(",")
one_point[4 + 50] = ""
write("current_at_some_points.csv", head + [rows[0], ",".join(one_point), rows[2]])
no_split = rows[1].split(",")
no_split[4 + len(grid) + 3] = ""
write("split_without_current.csv", head + [rows[0], ",".join(no_split), rows[2]])
# an instance that flips in the read: no current and no split anywhere, margins kept
flipped = rows[1].split(",")
flipped[4:4 + len(grid) + len(edges)] = [""] * (len(grid) + len(edges))
write("flipped.csv", head + [rows[0], ",".join(flipped), rows[2]])

# a population for the assignment: A passes everywhere, B reaches the split at the top level
# only (it sets the sense time), C fails the write at 1.944 V only and D never reads
assign_rows = []
for instance, (split, snm, trip) in enumerate([
        ((50, 49, 48, 47, 45, 44), (170, 200, 240, 280, 340), (830, 800, 770, 740, 680)),
        ((80, 78, 76, 74, 70, 69), (170, 200, 240, 280, 340), (830, 800, 770, 740, 680)),
        ((55, 54, 53, 52, 50, 49), (170, 200, 240, 280, 340), (300, 250, 150, 60, -10)),
        ((52, 51, 50, 49, 47, 46), (-30, -20, -10, -5, -1), (830, 800, 770, 740, 680))]):
    current = [f"{100.0 + 0.1 * k:.4f}" for k in range(len(grid))]
    assign_rows.append(",".join(map(str, [0, 7, instance, f"{60.0 + instance:.6f}"] + current
                                    + [f"{value:.3f}" for value in split]
                                    + [f"{value:.2f}" for value in snm + trip])))
write("assign.csv", [title.replace("three instances", "four instances for the assignment"),
                     development, ",".join(fields)] + assign_rows)

# the sizes of the cell, named once, twice or with nothing after the key
cell = "# cell: PD 0.515/0.15, PG 0.42/0.175, PU 0.42/0.175 um"
write("named_cell.csv", [title, development, cell, ",".join(fields)] + rows)
write("two_cells.csv", [title, development, cell, cell.replace("0.515", "0.545"),
                        ",".join(fields)] + rows)
write("empty_cell.csv", [title, development, "# cell:", ",".join(fields)] + rows)
