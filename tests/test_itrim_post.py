# -----------------------------------------------------------------------------
# tests/test_itrim_post.py   ITRIM step figures
# -----------------------------------------------------------------------------
import pytest

from benches import itrim_post
from meas.waveform import MeasureError


def log(currents):
    return "\n".join(f"tail_ma_{code} = {value}" for code, value in enumerate(currents)) + "\n"


def test_even_steps():
    currents = [5.6 + 0.64 * code for code in range(8)]
    values = itrim_post.figures_of(itrim_post.currents(log(currents)))
    assert values["step_min_pct"] == pytest.approx(100 * 0.64 / currents[4])
    assert values["step_max_pct"] == pytest.approx(100 * 0.64 / currents[4])


def test_swapped_bits_give_a_falling_step():
    # bits 0 and 1 swapped: 0, 2, 1, 3, 4, 6, 5, 7 slices
    order = [0, 2, 1, 3, 4, 6, 5, 7]
    currents = [5.6 + 0.64 * slices for slices in order]
    values = itrim_post.figures_of(currents)
    assert values["step_min_pct"] < 0
    assert values["step_max_pct"] > 1.9 * 100 * 0.64 / currents[4]


def test_dead_bit_gives_a_zero_step():
    currents = [5.6 + 0.64 * (code & 0b110) for code in range(8)]
    assert itrim_post.figures_of(currents)["step_min_pct"] == pytest.approx(0)


def test_last_value_wins_and_missing_code_fails():
    text = log([1.0] * 8) + "tail_ma_3 = 2.0\n"
    assert itrim_post.currents(text)[3] == 2.0
    with pytest.raises(MeasureError):
        itrim_post.currents(log([1.0] * 7))
