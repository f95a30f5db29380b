"""Margins cross-check tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import margins_crosscheck as check  # noqa: E402


def own(value, meas=None):
    return {"rise": value, "rise_meas": value if meas is None else meas}


# the tolerance is 10 % of the own deck's figure
@pytest.mark.parametrize("bench, own_value, meas, plain, failures", [
    (1.0e-9, 1.0e-9, 1.0e-9, 0.9e-9, 0),
    (1.0e-9, 1.111e-9, 1.0e-9, 0.9e-9, 0),
    (1.0e-9, 1.112e-9, 1.0e-9, 0.9e-9, 1),
    (1.101e-9, 1.0e-9, 1.0e-9, 0.9e-9, 2),
    (1.0e-9, 1.0e-9, 0.5e-9, 0.9e-9, 1),
    (1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1),
    (0.9e-9, 0.9e-9, 0.9e-9, 1.0e-9, 1),
    (None, 1.0e-9, 1.0e-9, 0.9e-9, 3),
], ids=["equal", "just inside", "own just past", "bench just past", "meas half", "shift does nothing",
        "shift helps", "bench missing"])
def test_comparison_of_one_point(bench, own_value, meas, plain, failures):
    found = check.compare("rise", {"rise": bench}, own(own_value, meas), {"rise": plain})
    print(found)
    assert len(found) == failures
