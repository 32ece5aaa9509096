"""The twin of the warm wake's calibration (dilaro.model.WakeCal, line for line with rtl/dilaro_wcal.sv)
on known answers: the successive approximation's trials and result on a threshold sign, both ends of the
code, the per-wake step, saturation and the range-end flag, the host's writes, cal_dis."""

import pytest

from dilaro.model import CAL_CODE_MAX, WakeCal


def threshold(t):
    """fb late at every code from t up."""
    return lambda code: code >= t


def test_threshold_77_gives_the_trials_of_the_rtl_bench_and_76():
    cal = WakeCal()
    assert cal.want_first and cal.want_wake
    trials = cal.calibrate(threshold(77))
    assert trials == [64, 96, 80, 72, 76, 78, 77]
    assert cal.code == 76 and cal.cal_valid and not cal.busy and cal.bit == 0
    assert not cal.want_first and not cal.want_wake


@pytest.mark.parametrize("t", [1, 2, 37, 64, 65, 100, 127])
def test_the_result_is_the_highest_code_read_early(t):
    cal = WakeCal()
    trials = cal.calibrate(threshold(t))
    assert len(trials) == 7 and trials[0] == 64
    assert cal.code == t - 1


def test_both_ends_of_the_code():
    cal = WakeCal()
    assert cal.calibrate(lambda c: False) == [64, 96, 112, 120, 124, 126, 127] and cal.code == 127
    cal = WakeCal()
    assert cal.calibrate(lambda c: True) == [64, 32, 16, 8, 4, 2, 1] and cal.code == 0


def test_an_inverted_sign_moves_the_result_far():
    # a sign read the wrong way round (the planted fault's) ends far from the threshold's answer
    cal = WakeCal()
    cal.calibrate(lambda c: not threshold(77)(c))
    assert abs(cal.code - 76) > 32


def test_the_per_wake_step_follows_the_sign_and_dithers_at_the_threshold():
    cal = WakeCal()
    cal.calibrate(threshold(77))
    assert cal.wake(threshold(77)) == 77        # early at 76: up
    assert cal.wake(threshold(77)) == 76        # late at 77: down
    assert cal.wake(threshold(75)) == 75        # a drift of two steps: two wakes bring it back
    assert cal.wake(threshold(75)) == 74
    assert not cal.range_end


def test_saturation_at_127_sets_the_flag_and_the_next_wake_calibrates_and_clears_it():
    cal = WakeCal()
    cal.calibrate(lambda c: False)
    assert cal.code == CAL_CODE_MAX and not cal.range_end
    assert cal.wake(lambda c: False) == 127 and cal.range_end and cal.want_wake
    cal.calibrate(lambda c: False)
    assert cal.code == 127 and not cal.range_end and not cal.want_wake


def test_saturation_at_0_and_the_host_clear():
    cal = WakeCal()
    cal.edge(code_we=True, wdata=0)
    assert cal.code == 0 and cal.cal_valid
    assert cal.wake(lambda c: True) == 0 and cal.range_end
    cal.edge(ctrl_we=True, wdata=0x04)           # write 1 to clear (cal_dis written 0)
    assert not cal.range_end and not cal.cal_dis
    # a set and a clear at one edge leave it set
    cal.edge(sign=True, wake_step=True, ctrl_we=True, wdata=0x04)
    assert cal.range_end


def test_cal_dis_stops_the_steps_and_the_standbys():
    cal = WakeCal()
    cal.edge(ctrl_we=True, wdata=0x01)
    cal.edge(code_we=True, wdata=0xDA)           # bit 7 ignored
    assert cal.cal_dis and cal.code == 0x5A and cal.cal_valid
    assert cal.wake(lambda c: True) == 0x5A and not cal.range_end
    cal.edge(ctrl_we=True, wdata=0x03)           # a run request with cal_dis: no calibration wanted
    assert cal.run_req and not cal.want_wake
    cal.edge(ctrl_we=True, wdata=0x00)           # cal_dis cleared: the pending request now calibrates
    assert cal.run_req and cal.want_wake
    cal.edge(cal_start=True)
    assert not cal.run_req and cal.code == 64 and not cal.cal_valid


def test_clear_keeps_the_code_and_the_host_write_ends_a_calibration():
    cal = WakeCal()
    cal.calibrate(threshold(77))
    cal.edge(clear=True)                         # enable = 0
    assert cal.code == 76 and not cal.cal_valid and cal.want_first
    cal.edge(cal_start=True)
    cal.edge(sign=False, cal_decide=True)
    assert cal.busy and cal.code == 96
    cal.edge(code_we=True, wdata=40, sign=True, cal_decide=True)   # the host's write wins
    assert cal.code == 40 and cal.cal_valid and not cal.busy
    cal.edge(sign=True, cal_decide=True)         # a decision with no calibration under way: nothing
    assert cal.code == 40
    # no step without a valid code
    cal2 = WakeCal()
    assert cal2.wake(lambda c: False) == 0 and not cal2.cal_valid
