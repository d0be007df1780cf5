import pytest

from himsa import measure, startup
from test_measure import regulated_start

PERIOD = 1 / 44.7e6


def write_record(path, time, value):
    path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, value)))


def test_envelope_figures_of_a_known_start(tmp_path):
    time, value = regulated_start(0.2)
    write_record(tmp_path / "startup_out2.txt", time, value)
    time, (out,) = measure.read_real_probes(tmp_path / "startup_out2.txt", 1)
    final, t90, settle, overshoot = startup.envelope_figures(time, out, PERIOD)
    assert final == pytest.approx(0.5, rel=0.01)
    assert overshoot == pytest.approx(0.2, rel=0.05)
    assert 2.5e-6 < t90 < settle < 11e-6


def test_out2_figures_give_swing_and_trough(tmp_path):
    time, value = regulated_start(0.2)
    write_record(tmp_path / "out2.txt", time, value)
    swing, trough = startup.out2_figures(tmp_path / "out2.txt", PERIOD)
    assert swing == pytest.approx(0.5, rel=0.01)
    assert trough == pytest.approx(0.6 - 0.25, abs=0.005)


def test_truncated_start_fails(tmp_path):
    time, value = regulated_start(0.2)
    keep = time < 4.5e-6
    write_record(tmp_path / "startup_out2.txt", time[keep], value[keep])
    time, (out,) = measure.read_real_probes(tmp_path / "startup_out2.txt", 1)
    with pytest.raises(measure.MeasureError):
        startup.envelope_figures(time, out, PERIOD)


def test_garbled_start_fails(tmp_path):
    time, value = regulated_start(0.2)
    write_record(tmp_path / "startup_out2.txt", time, value)
    lines = (tmp_path / "startup_out2.txt").read_text().splitlines()
    lines[len(lines) // 2] = " 5.0e-06 nan"
    (tmp_path / "startup_out2.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        startup.out2_figures(tmp_path / "startup_out2.txt", PERIOD)
