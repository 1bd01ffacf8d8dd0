# =============================================================================
# test_tune.py  band-code search of the tune bench
# =============================================================================
import numpy as np
import pytest

from whelm import tune


def fake_sweeps(table):
    calls = []

    def sweep(root, folder, code):
        calls.append(code)
        low, high = table[code]
        return np.linspace(low, high, len(tune.VTUNE_STEPS))

    return sweep, calls


def test_schedule_holds_each_step():
    ends = tune.hold_ends()
    assert len(ends) == 15
    assert ends[0] == pytest.approx(50e-9)
    assert ends[-1] == pytest.approx(tune.STOP)
    assert tune.VTUNE_STEPS[0] == 0.2 and tune.VTUNE_STEPS[-1] == 1.6
    # corners 5 ps off the noise source's 10 ps grid
    assert "50005p 0.2 50105p 0.3" in tune.vtune_pwl()


def test_search_moves_up_when_low_end_is_too_high(monkeypatch):
    table = {3: (1.88e9, 2.00e9), 4: (1.84e9, 1.95e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, freqs = tune.search(None, None)
    assert calls == [3, 4] and code == 4
    assert freqs[0] == pytest.approx(1.84e9)


def test_search_moves_down_when_high_end_is_too_low(monkeypatch):
    table = {3: (1.80e9, 1.91e9), 2: (1.85e9, 1.96e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.search(None, None)
    assert calls == [3, 2] and code == 2


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_search_keeps_least_miss_in_either_order(monkeypatch, order):
    # neither code covers; code 4 misses by 5 MHz, code 3 by 10 MHz
    first, second = order
    spans = {3: (1.88e9, 1.93e9), 4: (1.84e9, 1.915e9)}
    table = {first: spans[first], second: spans[second]}
    sweep, _ = fake_sweeps(table)
    monkeypatch.setattr(tune, "NOMINAL_CODE", first)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.search(None, None)
    assert code == 4


def test_main_fails_without_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert tune.main() == 2


def test_search_centres_a_code_with_little_room(monkeypatch):
    # code 3 covers with 2 MHz at the low end, code 4 with 22 MHz
    table = {3: (1.868e9, 1.98e9), 4: (1.848e9, 1.958e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.search(None, None)
    assert calls == [3, 4] and code == 4


def test_search_keeps_first_code_when_neighbour_misses(monkeypatch):
    table = {3: (1.865e9, 1.93e9), 4: (1.845e9, 1.905e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.search(None, None)
    assert calls == [3, 4] and code == 3
