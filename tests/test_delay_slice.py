# ---------------------------------------------------------------------------
# test_delay_slice.py : the slice delay bench's cell delays and worst cell
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import delay_slice
from freda.measure import MeasurementError
from test_measure import smooth_prbs


def line_waves(cell_delays, gains=(0.30, 0.28, 0.26, 0.24, 0.22)):
    """Waves named as the bench probes them, the line nodes at the cumulative CELL_DELAYS (s), each node
    split into its two sides around 0.4 V."""
    waves = {}
    arrival = np.concatenate(([0.0], np.cumsum(cell_delays)))
    for node, (late, gain) in enumerate(zip(arrival, gains)):
        time, diff = smooth_prbs(late, gain / 2)
        waves["time"] = time
        waves[f"v({delay_slice.LINE[2 * node]})"] = 0.4 + diff / 2
        waves[f"v({delay_slice.LINE[2 * node + 1]})"] = 0.4 - diff / 2
    return waves


def test_cell_delays_give_each_cell_and_node_swing():
    cells = np.array([56.0, 52.5, 50.0, 47.0]) * 1e-12
    delays, swings = delay_slice.cell_delays(line_waves(cells), 1e-9, 9e-9)
    assert delays == pytest.approx(cells, abs=0.1e-12)
    assert swings == pytest.approx([0.30, 0.28, 0.26, 0.24, 0.22], rel=0.01)


def test_cell_delays_catch_a_doubled_cell():
    cells = np.array([45.0, 90.0, 45.0, 45.0]) * 1e-12
    delays, _ = delay_slice.cell_delays(line_waves(cells), 1e-9, 9e-9)
    assert delays[1] == pytest.approx(90e-12, abs=0.1e-12)
    assert delays[0] == pytest.approx(45e-12, abs=0.1e-12)


def test_cell_delays_swapped_sides_fail():
    waves = line_waves(np.array([50.0, 50.0, 50.0, 50.0]) * 1e-12)
    first, second = f"v({delay_slice.LINE[2]})", f"v({delay_slice.LINE[3]})"
    waves[first], waves[second] = waves[second], waves[first]
    with pytest.raises(MeasurementError):
        delay_slice.cell_delays(waves, 1e-9, 9e-9)


def test_cell_delays_missing_or_garbled_waves_fail():
    waves = line_waves(np.array([50.0, 50.0, 50.0, 50.0]) * 1e-12)
    missing = dict(waves)
    del missing[f"v({delay_slice.LINE[5]})"]
    with pytest.raises(KeyError):
        delay_slice.cell_delays(missing, 1e-9, 9e-9)
    garbled = dict(waves)
    garbled[f"v({delay_slice.LINE[4]})"] = np.full(waves["time"].size, np.nan)
    with pytest.raises(MeasurementError):
        delay_slice.cell_delays(garbled, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        delay_slice.cell_delays(waves, 1e-9, 30e-9)


@pytest.mark.parametrize("delays", [[56.0, 52.0, 50.0, 47.0], [47.0, 50.0, 52.0, 56.0]])
def test_worst_cell_in_both_orders(delays):
    longest, shortest = int(np.argmax(delays)), int(np.argmin(delays))
    assert delay_slice.worst_cell(delays, "min") == longest
    assert delay_slice.worst_cell(delays, "max") == shortest


@pytest.mark.parametrize("delays, figure", [([50.0, 50.0, 50.0], "min"), ([50.0, np.nan, 50.0, 50.0], "max"),
                                            ([50.0, 50.0, 50.0, 50.0], "mean")])
def test_worst_cell_rejects_garbled_input(delays, figure):
    with pytest.raises(ValueError):
        delay_slice.worst_cell(delays, figure)
