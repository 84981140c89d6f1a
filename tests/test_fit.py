import re
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, fit
from thoram.kit import CORNERS
from thoram.sizes import DEVICES, Device, Sizes

CASES = Path(__file__).resolve().parent / "cases"
CELL = Sizes("sky130A", Device(0.55, 0.15), Device(0.42, 0.15), Device(0.42, 0.15))

# made-up device, off every grid on purpose
VT, ALPHA, KSAT, KLIN = 0.6317, 1.234, 1.1e-4, 1.3e-4


def alpha_power(gate, w, l):
    overdrive = np.clip(gate - VT, 0, None)
    return KSAT / 2 * (w / l) * overdrive ** ALPHA + 1e-12


def square_law(gate, drain, w, l):
    return KLIN * (w / l) * (gate - VT - drain / 2) * drain


def wrdata(path, sweep, columns):
    rows = [" ".join(f"{value:.12e}" for pair in zip([x] * len(values), values) for value in pair)
            for x, values in zip(sweep, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def synthetic_folder(folder, linear_current=square_law):
    """Sweep files as the deck writes them, from the made-up device (pfet currents negative)."""
    gate = np.arange(0, fit.GATE_TOP + 1e-9, fit.GATE_STEP)
    drain = np.arange(0, fit.DRAIN_TOP + 1e-9, fit.DRAIN_STEP)
    signs = [fit.polarity(role) for role in DEVICES]
    saturation = [sign * alpha_power(gate, getattr(CELL, role).w, getattr(CELL, role).l)
                  for sign, role in zip(signs, DEVICES)]
    linear = [sign * linear_current(level, drain, getattr(CELL, role).w, getattr(CELL, role).l)
              for sign, role in zip(signs, DEVICES) for level in fit.LINEAR_GATES]
    wrdata(folder / "saturation.txt", gate, saturation)
    wrdata(folder / "linear.txt", drain, linear)
    return folder


@pytest.fixture(scope="module")
def table_text(tmp_path_factory):
    folder = synthetic_folder(tmp_path_factory.mktemp("synthetic"))
    devices = {corner: fit.fit_folder(folder, CELL) for corner in CORNERS}
    return fit.dumps(fit.Fits("sky130A", 0.1, 0.2, devices))


def test_synthetic_alpha_power_is_recovered(tmp_path):
    fits = fit.fit_folder(synthetic_folder(tmp_path), CELL)
    for role in DEVICES:
        device = fits[role]
        assert device.vt == pytest.approx(VT, rel=1e-6)
        assert device.alpha == pytest.approx(ALPHA, rel=1e-6)
        assert device.ksat == pytest.approx(KSAT, rel=1e-6)
        assert device.klin == pytest.approx(KLIN, rel=1e-6)
        assert device.error_sat < 1e-6 and device.error_lin < 1e-6


def test_fit_over_tolerance_is_refused(tmp_path):
    # strong velocity saturation, which bends the curve even inside the pull-down's range
    def saturating(gate, drain, w, l):
        return square_law(gate, drain, w, l) / (1 + 8 * drain)

    devices = {corner: fit.fit_folder(synthetic_folder(tmp_path, saturating), CELL)
               for corner in CORNERS}
    assert devices["tt"]["pd"].error_lin > 0.1
    with pytest.raises(ThoramError, match=r"tt pull-down: linear fit error .* over its tolerance of 10%"):
        fit.judge(fit.Fits("sky130A", 0.1, 0.1, devices))


def test_linear_fit_counts_only_its_own_range(tmp_path):
    # a square law inside each role's range and twice the current outside it
    def bent(gate, drain, w, l):
        current = square_law(gate, drain, w, l)
        return np.where((drain >= 0.45 - 1e-9) & (drain <= 0.62 + 1e-9), current, 2 * current)

    fits = fit.fit_folder(synthetic_folder(tmp_path, bent), CELL)
    assert fit.LINEAR_RANGES["pd"][1:] == (0.45, 0.62)
    assert (fits["pd"].vds_low, fits["pd"].vds_high) == (0.45, 0.62)
    assert fits["pd"].klin == pytest.approx(KLIN, rel=1e-6) and fits["pd"].error_lin < 1e-6
    # the pass gate's range (0.35 to 0.70 V) reaches outside the square-law band
    assert fits["pg"].error_lin > 0.3


def test_table_round_trip(table_text, tmp_path):
    path = tmp_path / "fits.toml"
    path.write_text(table_text)
    fits = fit.load(path)
    assert fits.kit == "sky130A"
    assert fits["ss", "pu"].device == "sky130_fd_pr__pfet_01v8"
    assert fits["ss", "pu"].vt == pytest.approx(VT, rel=1e-5)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not found, run `thoram fit`"):
        fit.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, words", [
    ("fits_empty", "the fit table is empty"),
    ("fits_garbled", "not a readable TOML file"),
])
def test_bad_table_file_is_refused(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(ThoramError) as raised:
        fit.load(path)
    assert words in str(raised.value)
    assert str(path) in str(raised.value)


def test_nokit_is_refused(table_text, tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(table_text.replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(ThoramError, match="kit 'nokit' not found"):
        fit.load(path)


def _drop_table(text, name):
    return re.sub(rf"\n\[{re.escape(name)}\]\n(.+\n)+", "\n", text)


def _set_first(text, key, value):
    return re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.MULTILINE)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.split("\n[fs.pd]")[0] + "\n", "no fits for corner fs"),
    (lambda text: _drop_table(text, "ss.pu"), "no table [ss.pu] for the pull-up"),
    (lambda text: re.sub(r"^klin = .*\n", "", text, count=1, flags=re.MULTILINE),
     "[tt.pd] no key 'klin'"),
    (lambda text: _set_first(text, "ksat", "-0.0001"), "[tt.pd] ksat = -0.0001 must be positive"),
    (lambda text: _set_first(text, "vt", "0.0"), "[tt.pd] vt = 0.0 must be positive"),
    (lambda text: _set_first(text, "error_lin", "0.25"),
     "linear fit error 25.0% is over its tolerance of 20%"),
    (lambda text: _set_first(text, "error_sat", "0.11"),
     "saturation fit error 11.0% is over its tolerance of 10%"),
])
def test_incomplete_table_is_refused(table_text, tmp_path, edit, words):
    path = tmp_path / "fits.toml"
    path.write_text(edit(table_text))
    with pytest.raises(ThoramError) as raised:
        fit.load(path)
    assert words in str(raised.value)


# the committed tt fits against an ngspice operating point, at the biases the bounds use

def test_fitted_currents_match_an_operating_point(tmp_path):
    import re

    from thoram import bounds, sizes
    from thoram.ngspice import run

    root = Path(__file__).resolve().parents[1]
    cell = sizes.load(root / "design" / "thoram_bitcell.toml")
    fits = fit.load(root / "design" / "device_fits.toml")
    targets = bounds.load_targets(root / "design" / "bound_targets.toml")
    pd, pg, pu = fits["tt", "pd"], fits["tt", "pg"], fits["tt", "pu"]
    read_node = targets.read_node * pd.vt
    write_node = bounds.switching_point(pd, pu, cell, 1.8) - 0.3
    bias = {"gate_pd": 1.8, "drain_pd": round(read_node, 4), "gate_pg": 1.5,
            "drain_pg": round(write_node, 4), "gate_sat": round(1.8 - read_node, 4)}

    netlist = tmp_path / "devices.spice"
    netlist.write_text(fit.devices_netlist(cell))
    folder = run(CASES / "fit_bias.sp", netlist, "tt", bias, runs=tmp_path)
    log = (folder / "run.log").read_text()
    simulated = {}
    for name in ("pull_down", "pass_gate", "saturated"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        assert len(found) == 1, f"{folder}/run.log: no single line '{name} = ...'"
        simulated[name] = abs(float(found[0]))

    def square(device, gate, drain, size):
        return device.klin * (size.w / size.l) * (gate - device.vt - drain / 2) * drain

    fitted = {
        "pull_down": square(pd, 1.8, bias["drain_pd"], cell.pd),
        "pass_gate": square(pg, 1.5, bias["drain_pg"], cell.pg),
        "saturated": pg.ksat / 2 * (cell.pg.w / cell.pg.l) * (bias["gate_sat"] - pg.vt) ** pg.alpha,
    }
    for name, current in fitted.items():
        assert current == pytest.approx(simulated[name], rel=0.10), \
            f"{name}: fitted {current * 1e6:.2f} uA, ngspice {simulated[name] * 1e6:.2f} uA"
