"""Writes the hand-made population and raw-file cases of tests/test_population.py.
Run from this folder: python3 make_cases.py"""
import numpy as np

# raw files: a two-point DC run of three vectors, as ngspice writes it in binary
header = ("Title: * hand-written raw file for the population reader\n"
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
fields = (["deck", "seed", "instance", "reference_ua"] + [f"read_ua_{v:.3f}" for v in grid]
          + [f"snm_mv_{v:.3f}" for v in (1.656, 1.728, 1.8, 1.944)]
          + [f"trip_mv_{v:.3f}" for v in (1.656, 1.728, 1.8, 1.944)])
rows = []
for deck, instance, reference, base, snm, trip in [
        (0, 0, 53.5, 100.0, (200, 240, 280, 340), (800, 770, 740, 680)),
        (0, 1, 52.1, 90.0, (-5, 30, 60, 120), (700, 670, 640, 580)),
        (1, 0, 50.8, 110.0, (260, 300, 330, 400), (760, 730, 700, 640))]:
    current = [f"{base + 0.1 * k:.4f}" for k in range(len(grid))]
    rows.append(",".join(map(str, [deck, 20261224 + deck, instance, f"{reference:.6f}"] + current
                             + [f"{value:.2f}" for value in snm + trip])))
title = "# hand-made population of three instances, written by `python3 make_cases.py` in tests/cases/study"
open("population.csv", "w").write("\n".join([title, ",".join(fields)] + rows) + "\n")
open("truncated.csv", "w").write("\n".join([title, ",".join(fields)] + rows[:2] + [rows[2][:300]]) + "\n")
open("garbled.csv", "w").write("\n".join([title, ",".join(fields)] + rows[:2]
                                         + [rows[2].replace("50.800000", "50.8x0000")]) + "\n")
open("wrong_header.csv", "w").write("\n".join([title, ",".join(fields[:-1] + ["trip_mv_2.000"])]
                                              + rows) + "\n")
