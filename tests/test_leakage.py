import pytest

from thoram import ThoramError
from thoram.measure import leakage_from_file


def write_point(path, lead_one, current_one, lead_zero, current_zero, supply=1.8):
    values = (lead_one, current_one, lead_zero, current_zero, supply)
    path.write_text(" ".join(f"{1.8:.10e} {value:.10e}" for value in values) + "\n")
    return path


@pytest.mark.parametrize("one, zero", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_larger_state_in_both_orders(tmp_path, one, zero):
    path = write_point(tmp_path / "leakage.txt", 1.8, one, -1.8, zero)
    assert leakage_from_file(path) == pytest.approx(30e-12)


def test_cell_in_the_wrong_state_is_an_error(tmp_path):
    path = write_point(tmp_path / "leakage.txt", 1.8, 30e-12, 1.8, 20e-12)
    with pytest.raises(ThoramError, match="do not hold 1 and 0"):
        leakage_from_file(path)


def test_lead_just_under_half_the_supply_is_an_error(tmp_path):
    path = write_point(tmp_path / "leakage.txt", 0.899, 30e-12, -1.8, 20e-12)
    with pytest.raises(ThoramError, match="do not hold"):
        leakage_from_file(path)


def test_current_back_into_a_supply_is_an_error(tmp_path):
    path = write_point(tmp_path / "leakage.txt", 1.8, -30e-12, -1.8, 20e-12)
    with pytest.raises(ThoramError, match="returns current"):
        leakage_from_file(path)


def test_garbled_and_missing_files_are_errors(tmp_path):
    path = write_point(tmp_path / "leakage.txt", 1.8, 30e-12, -1.8, 20e-12)
    path.write_text(path.read_text().replace("e-11", "e-1l", 1))
    with pytest.raises(ThoramError, match="not a number"):
        leakage_from_file(path)
    with pytest.raises(ThoramError, match="not found"):
        leakage_from_file(tmp_path / "none.txt")


def test_two_points_are_an_error(tmp_path):
    path = write_point(tmp_path / "leakage.txt", 1.8, 30e-12, -1.8, 20e-12)
    path.write_text(path.read_text() * 2)
    with pytest.raises(ThoramError, match="one operating point"):
        leakage_from_file(path)
