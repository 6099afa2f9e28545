import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import regoffset  # noqa: E402


def test_worst_is_the_largest_distance_either_side():
    worst, seed = regoffset.worst_offset(0.50, {1101: 0.52, 1102: 0.47, 1103: 0.505})
    assert worst == pytest.approx(0.03, abs=1e-12)
    assert seed == 1102


@pytest.mark.parametrize("levels, seed", [({1: 0.46, 2: 0.53}, 1), ({1: 0.53, 2: 0.46}, 2),
                                          ({1: 0.545, 2: 0.46}, 1), ({1: 0.46, 2: 0.545}, 2)])
def test_worst_in_both_orders(levels, seed):
    worst, found = regoffset.worst_offset(0.50, levels)
    assert found == seed
    assert worst == pytest.approx(max(abs(value - 0.50) for value in levels.values()), abs=1e-12)


@pytest.mark.parametrize("nominal, levels", [(0.5, {}), (math.nan, {1: 0.5}), (0.5, {1: 0.5, 2: math.nan}),
                                             (0.5, {1: None})])
def test_missing_or_garbled_fails(nominal, levels):
    with pytest.raises(measure.MeasurementError):
        regoffset.worst_offset(nominal, levels)
