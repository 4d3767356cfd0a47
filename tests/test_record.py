# calibration record parser tests

import pytest

from linquad.record import RecordError, read_events, read_finals, search

GOOD = """calibration: range 0.000 0
calibration: start 6001.699
 Reference value :  1.2e-05calibration: request 26150.000 code 8
calibration: answer 34950.000 err -17
calibration: request 55150.000 code 4
calibration: answer 63950.000 err 36
calibration: done 64050.000 code 4
final_done = 1.200000e+00
final_pin0 = 0.000000e+00
final_pin1 = 0.000000e+00
final_pin2 = 1.200000e+00
final_pin3 = 0.000000e+00
"""


def check(text):
    return search(read_events(text), read_finals(text), 1.2)


def test_good_log():
    found = check(GOOD)
    assert [code for _, code, _ in found["measured"]] == [8, 4]
    assert [reading for *_, reading in found["measured"]] == [90 - 17 * 0.25, 90 + 36 * 0.25]
    assert found["final"] == 4
    assert found["done"] - found["start"] == pytest.approx(58.048351e-6)


@pytest.mark.parametrize("broken, message", [
    (GOOD.replace("calibration: done 64050.000 code 4\n", ""), "done rose 0 times"),
    (GOOD.replace("final_done = 1.2", "final_done = 0.0"), "done is low"),
    (GOOD.replace("final_pin2 = 1.2", "final_pin2 = 0.0"), "CODE pins carry 0"),
    (GOOD.replace("err 36", "err 3x6"), "unparsed"),
    (GOOD.replace("calibration: answer 34950.000 err -17\n", ""), "got no answer"),
    (GOOD.replace("calibration: start 6001.699\n", ""), "start rose 0 times"),
    (GOOD.replace("final_pin3 = 0.000000e+00\n", ""), "no final_pin3"),
    (GOOD + "calibration: answer 64000.000 err 1\n", "got 2 answers"),
])
def test_broken_logs_fail(broken, message):
    with pytest.raises(RecordError, match=message):
        check(broken)


def test_range_edge_may_leave_a_request_unanswered():
    text = GOOD.replace("calibration: answer 34950.000 err -17\n", "calibration: range 40000.000 1\n")
    found = check(text)
    assert found["measured"][0][2] is None
    assert found["edges"] == [40e-6]
