import math

import pytest

from himsa import halving, measure


def trapezoid_reading(frequency, step):
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def test_exact_trapezoid_records_agree():
    true = 44.61e6
    raw = {steps: (halving.step_for(steps), trapezoid_reading(true, halving.step_for(steps)))
           for steps in halving.STEPS_PER_PERIOD}
    lines = dict(line.split(" = ") for line in halving.figures(raw))
    assert abs(float(lines["f_extrapolated_mhz"]) * 1e6 / true - 1) < 2e-6
    assert float(lines["raw_error_ppm_150"]) == pytest.approx(-(2 * math.pi * true * halving.step_for(150)) ** 2 / 12 * 1e6, rel=0.02)
    assert lines["agrees"] == "1"


def test_a_step_dependence_the_correction_misses_is_flagged():
    true = 44.61e6
    # an extra first-order error of 100 ppm at 150 steps, halving with the step
    raw = {}
    for steps in halving.STEPS_PER_PERIOD:
        step = halving.step_for(steps)
        raw[steps] = (step, trapezoid_reading(true, step) * (1 - 100e-6 * 150 / steps))
    lines = dict(line.split(" = ") for line in halving.figures(raw))
    assert lines["agrees"] == "0"


def test_the_deck_gets_the_new_step(tmp_path):
    path = halving.template_with_step(tmp_path, 37.3e-12)
    assert "tran 3.73e-11 11u 0 3.73e-11" in path.read_text()


def test_a_short_record_fails(tmp_path):
    record = tmp_path / "startup.txt"
    record.write_text("0 0 0 0 0 0 0 0\n1e-9 0.1 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        halving.settled_frequency(record)
