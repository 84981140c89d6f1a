from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thoram.measure import read_wrdata, trips_from_file
from thoram.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "netlist" / "thoram_bitcell.spice"
PARAMS = {"vdd": 1.8, "vddc": 1.8}
STEP = 0.02


@pytest.fixture(scope="module")
def trip():
    folder = run(ROOT / "benches" / "write.sp", NETLIST, "tt", PARAMS)
    return trips_from_file(folder / "write.txt").bl


def final_state(bitline):
    folder = run(CASES / "write_transient.sp", NETLIST, "tt", {**PARAMS, "blhold": round(bitline, 4)})
    table = read_wrdata(folder / "write_transient.txt")
    q, qb = table[-1, 1], table[-1, 3]
    assert abs(q - qb) > PARAMS["vddc"] / 2, f"undecided after 40 ns: Q {q:.3f} V, QB {qb:.3f} V"
    return q > qb


def test_transient_write_flips_only_below_the_trip(trip):
    # the DC trip of the write bench, with the bitline held 20 mV either side in a transient
    assert 0.3 < trip < 1.8
    with ThreadPoolExecutor(max_workers=2) as pool:
        above, below = pool.map(final_state, (trip + STEP, trip - STEP))
    assert above, f"the cell flipped with BL held at {trip + STEP:.3f} V, above the trip"
    assert not below, f"the cell kept its 1 with BL held at {trip - STEP:.3f} V, below the trip"
