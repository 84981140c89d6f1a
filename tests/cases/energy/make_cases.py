"""Writes the made-up data files of tests/test_energy.py.
Run from this folder: python3 make_cases.py"""
import numpy as np

# Each vector is a list of (ns, value) corners, linear between them. The rows are written at
# the union of every vector's corners, as wrdata writes them: time and value for each vector.


def table(vectors):
    times = sorted({time for corners in vectors.values() for time, _ in corners})
    columns = []
    for corners in vectors.values():
        at, value = zip(*corners)
        columns += [np.array(times) * 1e-9, np.interp(times, at, value)]
    return np.column_stack(columns)


def write(name, head, vectors, tail):
    corners = [f"# {vector}: " + ", ".join(f"{time:g} {value:g}" for time, value in points)
               for vector, points in vectors.items()]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in table(vectors)]
    open(name, "w").write("\n".join(head + corners + tail + rows) + "\n")


# read: the dummy cycle from 7 ns and the read from 11 ns, each with its precharge at +1 ns
def read_vectors(refill_fc):
    # the read window holds the dummy's 1.2 fC and the refill, as a triangle 0.6 ns wide
    peak = 2 * (1.2 + refill_fc) * 1e-15 / 0.6e-9
    return {
        "bl": [(0, 1.8), (7, 1.8), (7.1, 1.86), (7.3, 1.86), (8, 1.859), (8.2, 1.8), (11, 1.8),
               (11.1, 1.86), (11.3, 1.86), (11.45, 1.76), (12, 1.759), (12.2, 1.8), (15, 1.8)],
        "blb": [(0, 1.8), (7, 1.8), (7.1, 1.87), (8, 1.87), (8.2, 1.8), (11, 1.8), (11.1, 1.87),
                (11.3, 1.87), (12, 1.8695), (12.2, 1.8), (15, 1.8)],
        "wl15": [(0, 0), (11.3, 0), (11.34, 1.8), (11.385, 1.8), (11.425, 0), (15, 0)],
        "vpre": [(0, 0), (3, -1e-10), (8, -1e-10), (8.1, -4.0001e-06), (8.6, -1e-10),
                 (12, -1e-10), (12.1, -(1e-10 + round(peak, 12))), (12.6, -1e-10),
                 (15, -1e-10)],
    }


READ_HEAD = [
    "# A case in the form of the output of benches/energy.sp for tests/test_energy.py, written by",
    "# `python3 make_cases.py` in tests/cases/energy: time, v(bl), v(blb), v(wl15) and",
    "# i(vvpre) as wrdata writes them, each vector linear between the corners below (ns, then",
    "# V or A), so every figure can be worked out on paper.",
]

write("read.txt", READ_HEAD, read_vectors(1.8), [
    "# Expected: Vbl (101 - 1) mV = 100 mV, BLB 0.5 mV, WL15 85 ps wide at 0.9 V, leakage",
    "# 3 ns x 100 pA = 0.3 aC, dummy window 1.2 fC + 0.3 aC, read window 3 fC + 0.3 aC,",
    "# so Q = 1.8 fC. With C 18 fF from capacitance.txt, C Vbl is 1.8 fC too, and both",
    "# energies are 1.8 fC x 1.8 V = 3.24 fJ."])

# just past the tolerance each way: C Vbl stays 1.8 fC
for name, ratio in (("read_over.txt", 1.151), ("read_under.txt", 0.849)):
    write(name, READ_HEAD, read_vectors(1.8 * ratio), [
        f"# Expected: as read.txt but Q = {1.8 * ratio:.4f} fC, so the energy is "
        f"{ratio - 1:+.1%} from C Vbl Vdd."])

write("capacitance.txt", [
    "# A case in the form of the output of benches/energy_capacitance.sp for tests/test_energy.py,",
    "# written by `python3 make_cases.py` in tests/cases/energy: time, v(bl) and i(vbl) as",
    "# wrdata writes them. BL ramps 0.55 V/ns from 1 to 2 ns while the source delivers",
    "# 8.8 uA up to 1.5 ns and 9.9 uA from 1.6 ns.",
], {
    "bl": [(0, 1.4), (1, 1.4), (1.25, 1.5375), (1.5, 1.675), (1.6, 1.73), (1.75, 1.8125),
           (2, 1.95), (3, 1.95)],
    "source": [(0, 0), (0.5, 0), (1, -8.8e-06), (1.5, -8.8e-06), (1.6, -9.9e-06), (2, -9.9e-06),
               (2.5, 0), (3, 0)],
}, ["# Expected: 16 fF below 1.675 V and 18 fF above 1.73 V."])
