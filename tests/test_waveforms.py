import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import search_post  # noqa: E402
import waveforms  # noqa: E402

PERIOD = search_post.PERIOD
START = 60e-9


def run(stop=START + 5 * PERIOD):
    """A drain of 1 + sin and a gate of 0.9 + 0.9 cos at 2.44 GHz from START, sampled every 1 ps."""
    time = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * (time - START) / PERIOD
    return {"time": time, "vdrain": 1 + np.sin(phase), "vgate": 0.9 + 0.9 * np.cos(phase)}


def test_three_periods_from_the_start():
    moments, drain, gate = waveforms.periods(run(), START)
    assert moments[0] == pytest.approx(START) and moments[-1] == pytest.approx(START + 3 * PERIOD)
    assert np.max(drain) == pytest.approx(2, abs=1e-4) and np.min(drain) == pytest.approx(0, abs=1e-4)
    # the gate is at its top at the start, the drain at its middle
    assert gate[0] == pytest.approx(1.8, abs=1e-6) and drain[0] == pytest.approx(1, abs=1e-3)


def test_run_that_ends_inside_the_span():
    with pytest.raises(waveforms.WaveformError, match="not 60.000 ns to"):
        waveforms.periods(run(stop=START + 2 * PERIOD), START)


@pytest.mark.parametrize("name", ["time", "vdrain", "vgate"])
def test_missing_vector(name):
    vectors = run()
    del vectors[name]
    with pytest.raises(waveforms.WaveformError, match=f"no vector {name}"):
        waveforms.periods(vectors, START)


def test_one_raw_file_a_run(tmp_path):
    with pytest.raises(waveforms.WaveformError, match="0 raw files"):
        waveforms.point_run(tmp_path)
    for point in ("tt_code_0.0", "tt_code_1.0"):
        (tmp_path / "spec" / "sweep" / point).mkdir(parents=True)
        (tmp_path / "spec" / "sweep" / point / "point.raw").write_text("")
    with pytest.raises(waveforms.WaveformError, match="2 raw files"):
        waveforms.point_run(tmp_path)


def test_plots_the_reset_code():
    assert waveforms.CODE == search_post.RESET_CODE == 0
