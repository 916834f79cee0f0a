# ------------------------------------------------------------------------------
# test_far_end_shrink.py      untrained eye shrink through the fixed far end
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

from test_far_end import drive, plateaus

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "tests" / "cases" / "untrained_x.txt"

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

COMPRESSION = 0.2


def read_samples(path):
    levels, values = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in {"0", "1", "2", "3"}:
            raise ValueError(f"{path}:{number}: expected 'level x_volts'")
        levels.append(int(fields[0]))
        values.append(float(fields[1]))
    if len(levels) < 127 or set(levels) != {0, 1, 2, 3}:
        raise ValueError(f"{path}: too few samples or a level missing")
    return np.array(levels), np.array(values)


def spacing_shrink(levels, x, y):
    x_means = np.array([x[levels == k].mean() for k in range(4)])
    y_means = np.array([y[levels == k].mean() for k in range(4)])
    return 1 - np.diff(y_means) / np.diff(x_means)


def through_far_end(folder, x, v0):
    table = drive(folder, plateaus(list(x)), COMPRESSION, v0,
                  f"tran 10p {len(x)}n 0 10p")
    middles = [np.argmin(np.abs(table["scale"] - (n + 0.5) * 1e-9)) for n in range(len(x))]
    return table["v(y)"][middles]


def test_fixed_v0_is_the_untrained_top_level():
    levels, x = read_samples(SAMPLES)
    assert lane.far_end_v0(ROOT) == pytest.approx(x[levels == 3].mean(), abs=1e-3)


def test_untrained_top_eye_shrinks_by_c(tmp_path):
    levels, x = read_samples(SAMPLES)
    y = through_far_end(tmp_path, x, lane.far_end_v0(ROOT))
    bottom, middle, top = spacing_shrink(levels, x, y)
    assert top == pytest.approx(COMPRESSION, abs=0.01)
    assert bottom < middle < top


def test_shrink_is_not_met_with_the_settled_level(tmp_path):
    # V0 from the settled outer level instead of the sampling instant makes
    # the far end too mild, which is the plan review's finding R2
    levels, x = read_samples(SAMPLES)
    y = through_far_end(tmp_path, x, 0.85)
    assert spacing_shrink(levels, x, y)[2] < COMPRESSION - 0.01


@pytest.mark.parametrize("text", ["", "# only a header\n", "1 0.2\n4 0.3\n", "1 0.2 0.3\n",
                                  "a b\n" * 200, "0 0.1\n" * 200])
def test_garbled_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_samples(path)
