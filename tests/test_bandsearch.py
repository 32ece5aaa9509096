"""The band search rule (dilaro.bandsearch.sar) on made-up band tables: known answers, end codes, a wrong sign."""
import pytest

from dilaro.bandsearch import sar

STEP = 35e6


def table(f0=4.2e9):
    """Band k at f0 - k * STEP: code 0 the highest frequency."""
    return {k: f0 - k * STEP for k in range(16)}


def ask(tab, log=None):
    def freq(codes):
        if log is not None:
            log.append(list(codes))
        return {c: tab[c] for c in codes}
    return freq


@pytest.mark.parametrize("target_band, frac", [(9, 0.01), (9, 0.3), (9, 0.7), (4, 0.45), (12, 0.55), (12, 0.99)])
def test_nearest_band(target_band, frac):
    tab = table()
    target = tab[target_band] - frac * STEP
    band, seen, trials = sar(ask(tab), target)
    fast = max(k for k in tab if tab[k] > target)     # the highest code still too fast
    assert band == fast
    assert tab[band] > target >= tab[band + 1]
    assert len(trials) == 4


def test_end_codes():
    tab = table()
    assert sar(ask(tab), tab[0] + 5 * STEP)[0] == 0      # reference above every band
    assert sar(ask(tab), tab[15] - 5 * STEP)[0] == 15    # below every band


def test_decision_sign():
    # a fast oscillator must raise the code: with the table reversed (code 0 the lowest) the rule lands wrong
    tab = table()
    rev = {k: tab[15 - k] for k in range(16)}
    target = tab[9]
    assert sar(ask(tab), target - 1e6)[0] == 9
    assert sar(ask(rev), target - 1e6)[0] != 9


def test_first_trial_is_8_and_steps_batched():
    log = []
    sar(ask(table(), log), table()[9] - 1e6)
    assert log[0][0] == 8 and set(log[0]) == {8, 12, 4}
    assert len(log) <= 5


def test_bad_inputs():
    with pytest.raises(ValueError):
        sar(ask(table()), 0)
    with pytest.raises(ValueError):
        sar(lambda codes: {}, 4e9)
