# ---------------------------------------------------------------------------
# test_model_plant.py : word-level plant for the logic bench
# ---------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import plant

CASES = Path(__file__).resolve().parent / "cases"
TABLE = json.loads((CASES / "model_tt.json").read_text())
GOOD_TAPS = [0, 15, 0, 0, 0]


def unpack(word, count=plant.WORD_BITS):
    return np.array([(word >> bit) & 1 for bit in range(count)])


def received(slice_, words, **codes):
    settings = dict(dcode_main=TABLE["reference_code"], dcode_rep=TABLE["reference_code"], taps=GOOD_TAPS,
                    dlev=16, ctle=7) | codes
    data, error, votes = zip(*(slice_.word(**settings) for _ in range(words)))
    return (np.concatenate([unpack(word) for word in data]), np.concatenate([unpack(word) for word in error]),
            np.concatenate([unpack(word, plant.VOTES) for word in votes]))


# ---------------------------------------------------------------------------
# pattern
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, order, tap, period", [("prbs7", 7, 6, 127), ("prbs31", 31, 28, None)])
def test_pattern_recurrence(name, order, tap, period):
    bits = plant.Pattern(name, np.random.default_rng(5)).bits(300)
    for index in range(order, len(bits)):
        assert bits[index] == bits[index - tap] ^ bits[index - order]
    if period:
        assert bits[:100] == bits[period:period + 100]
        assert bits[:100] != bits[period - 1:period + 99]


def test_pattern_refuses_unknown_name():
    with pytest.raises(plant.PlantError):
        plant.Pattern("prbs9", np.random.default_rng(1))


# ---------------------------------------------------------------------------
# data, error and votes
# ---------------------------------------------------------------------------
def test_data_follow_prbs7_without_errors():
    data, _, _ = received(plant.Slice.from_table(TABLE, seed=2), 20)
    assert all(data[index] == data[index - 6] ^ data[index - 7] for index in range(7, data.size))


def test_error_bits_follow_threshold():
    low = received(plant.Slice.from_table(TABLE, seed=2), 8, dlev=0)
    high = received(plant.Slice.from_table(TABLE, seed=2), 8, dlev=31)
    assert np.array_equal(low[1], low[0])
    assert not high[1].any()


def test_votes_turn_at_125_ps():
    delays = np.asarray(TABLE["replica_delay_ps"])
    guard = 5 * TABLE["pd_offset_sigma_ps"] + 0.5
    short = int(np.flatnonzero(delays < plant.LOCK_PS - guard)[-1])
    long = int(np.flatnonzero(delays > plant.LOCK_PS + guard)[0])
    slice_ = plant.Slice.from_table(TABLE, seed=4)
    assert not received(slice_, 4, dcode_rep=short)[2].any()
    assert received(slice_, 4, dcode_rep=long)[2].all()


def test_replica_scale_moves_the_vote():
    slow = plant.Slice.from_table(TABLE, seed=4, replica_scale=1.2)
    fast = plant.Slice.from_table(TABLE, seed=4, replica_scale=0.5)
    assert received(slow, 4)[2].all()
    assert not received(fast, 4, dcode_rep=63)[2].any()


def test_votes_fall_beyond_two_periods():
    slice_ = plant.Slice.from_table(TABLE, seed=4, replica_scale=2.5)
    assert not received(slice_, 4, dcode_rep=63)[2].any()


def test_odd_shift_delays_odd_bits_by_two():
    plain = received(plant.Slice.from_table(TABLE, seed=6), 6)[0]
    shifted = received(plant.Slice.from_table(TABLE, seed=6, odd_shift=2), 6)[0]
    assert np.array_equal(shifted[0::2], plain[0::2])
    assert np.array_equal(shifted[3::2], plain[1:-2:2])
    assert not np.array_equal(shifted, plain)


def test_cursor_scale_raises_the_cursor():
    slice_ = plant.Slice.from_table(TABLE)
    bigger = plant.Slice.from_table(TABLE, cursor_scale=2.0)
    code = TABLE["reference_code"]
    main = slice_.cursors(7, code, GOOD_TAPS)
    assert np.max(bigger.cursors(7, code, GOOD_TAPS)) == pytest.approx(2 * np.max(main))


def test_post_cursor_tap_sign():
    slice_ = plant.Slice.from_table(TABLE)
    code = TABLE["reference_code"]
    index = plant.PRE_CURSORS + 1
    plain = slice_.cursors(7, code, GOOD_TAPS)[index]
    assert slice_.cursors(7, code, [0, 15, -8, 0, 0])[index] < plain < slice_.cursors(7, code, [0, 15, 8, 0, 0])[index]


def test_main_scale_moves_the_post_cursor_taps():
    code = TABLE["reference_code"]
    plain = plant.Slice.from_table(TABLE).tap_cursors(7, code)
    slow = plant.Slice.from_table(TABLE, main_scale=1.3).tap_cursors(7, code)
    assert np.allclose(plain[0], slow[0])
    assert not np.allclose(plain[4], slow[4], atol=1e-3)


# ---------------------------------------------------------------------------
# refused inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("codes", [dict(taps=[0, 15, 16, 0, 0]), dict(taps=[0, -1, 0, 0, 0]), dict(taps=[0, 15, 0]),
                                   dict(dlev=32), dict(ctle=8), dict(dcode_main=64), dict(dcode_rep=-1),
                                   dict(ctle=True)])
def test_refuses_codes_out_of_range(codes):
    with pytest.raises(plant.PlantError):
        received(plant.Slice.from_table(TABLE), 1, **codes)


@pytest.mark.parametrize("key", ["main_delay_ps", "main_delay_small_ps", "replica_delay_ps", "dlev_threshold_mv",
                                 "pd_offset_sigma_ps"])
def test_refuses_table_without_key(key):
    table = copy.deepcopy(TABLE)
    del table[key]
    with pytest.raises(KeyError):
        plant.Slice.from_table(table)


def test_refuses_short_delay_table():
    table = copy.deepcopy(TABLE)
    table["main_delay_ps"] = table["main_delay_ps"][:10]
    with pytest.raises(plant.PlantError):
        plant.Slice.from_table(table)


def test_refuses_garbled_file(tmp_path):
    path = tmp_path / "model_bad.json"
    path.write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        plant.Slice.from_table(path)
