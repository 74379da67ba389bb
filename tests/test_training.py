import json

import pytest

from eldwell import training


def result(**changes):
    controls = {"fir": 2, "zq_pu": 25, "zq_pd": 22, "base": 8, "span": 9, "delay": 96, "skew": 4,
                "strobe_trim": 8, "trim": [-1, -1, 1, 13, 8, 6, -3, 0, -2, -2, 1, -2, 127, -127]}
    controls.update(changes)
    return {"status": 0x4C, "done": True, "controls": controls, "ffe": [0, 16, 2]}


def test_lane_codes_known_answer():
    codes = training.lane_codes(result())
    assert (codes["pu"], codes["pd"], codes["base"], codes["span"]) == (25, 22, 8, 9)
    assert (codes["delay"], codes["skew"], codes["strobe_trim"], codes["fir"]) == (96, 4, 8, 2)
    assert [training.lane_codes(result(fir=f))["fir"] for f in (0, 1)] == [0, 1]
    # positive trims raise the threshold with the sign bit set, negative ones leave it clear
    assert codes["trim_even"] == [1, 1, 129, 141, 136, 134, 3]
    assert codes["trim_odd"] == [0, 2, 2, 129, 2, 255, 127]
    assert len(codes["trims"]) == 14


def test_trim_field_sign_and_range():
    assert training.trim_field(5) == 133
    assert training.trim_field(-5) == 5
    assert training.trim_field(0) == 0
    assert training.trim_field(-127) == 127
    with pytest.raises(training.TrainingError):
        training.trim_field(128)


def test_model_settings_take_the_ffe_taps():
    settings = training.model_settings(result())
    assert settings["taps"] == (0, 16, 2)
    assert settings["fir"] == 2
    assert settings["trims"][3] == 13 and settings["trims"][13] == -127
    bad = result()
    bad["ffe"] = [0, 16]
    with pytest.raises(training.TrainingError):
        training.model_settings(bad)


def test_garbled_results_fail():
    with pytest.raises(training.TrainingError):
        training.lane_codes({"status": 0x4C})
    with pytest.raises(training.TrainingError):
        training.lane_codes(result(trim=[0] * 13))
    with pytest.raises(training.TrainingError):
        training.lane_codes(result(delay=128))
    with pytest.raises(training.TrainingError):
        training.lane_codes(result(zq_pu="high"))
    for fir in (3, 4, -1):
        with pytest.raises(training.TrainingError):
            training.lane_codes(result(fir=fir))
    json.dumps(training.lane_codes(result()))
