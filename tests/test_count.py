import numpy as np
import pytest

from meas.count import ceq_from_counts, decode_frame, error_pct, ramp_ceq, sample_on_edges
from meas.table import MeasError


def counted_ramp(ceq, itest=200e-9, fclk=2e6, dv=0.1):
    """Clock edges counted while a current ramp on ceq crosses two levels dv apart."""
    slope = itest / ceq
    crossing = dv / slope
    return int(np.floor(crossing * fclk))


def test_ramp_count_gives_back_ceq():
    up = counted_ramp(200e-12)
    down = counted_ramp(200e-12)
    assert up == 200 and down == 200
    assert ceq_from_counts(up + down) == pytest.approx(200e-12, rel=1e-9)
    assert ceq_from_counts(counted_ramp(100e-12) * 2) == pytest.approx(100e-12, rel=1e-2)


def test_fault_codes_and_range():
    for code in (1020, 1021, 1022, 1023):
        with pytest.raises(MeasError):
            ceq_from_counts(code)
    with pytest.raises(MeasError):
        ceq_from_counts(0)


def test_frame_with_start_bit_msb_first():
    bits = [0, 0, 1] + [int(b) for b in format(400, "010b")] + [0, 0, 0]
    assert decode_frame(bits) == 400
    half = [0, 1] + [int(b) for b in format(200, "010b")] + [0]
    assert decode_frame(half) == 200
    # LSB-first reading of the same bits must not give the same sum
    assert int(format(400, "010b")[::-1], 2) != 400


def test_bad_frames_fail():
    with pytest.raises(MeasError):
        decode_frame([0] * 20)
    with pytest.raises(MeasError):
        decode_frame([1, 0, 1, 1])
    with pytest.raises(MeasError):
        decode_frame([1] + [0] * 10 + [1])


def test_sampling_on_falling_edges():
    time = np.arange(0, 10e-6, 1e-9)
    clock = np.where((time % 500e-9) < 250e-9, 1.2, 0.0)
    # data changes on the rising edge, so it is stable at the falling edge
    data = np.where(((time // 500e-9) % 2) == 1, 1.2, 0.0)
    bits = sample_on_edges(time, clock, data, 0.6, edge="falling")
    assert bits[:4] == [0, 1, 0, 1]
    with pytest.raises(MeasError):
        sample_on_edges(time, np.zeros_like(time), data, 0.6)


def test_error_is_symmetric_in_sign():
    assert error_pct(206e-12, 200e-12) == pytest.approx(3.0)
    assert error_pct(194e-12, 200e-12) == pytest.approx(3.0)
    with pytest.raises(MeasError):
        error_pct(200e-12, 0.0)


def ramp_case(ceq, current=200e-9, points=2000):
    time = np.linspace(0, 200e-6, points)
    rising = 0.38 + current / ceq * time
    return time, rising


def test_ramp_gives_back_ceq_on_both_slopes():
    time, rising = ramp_case(200e-12)
    driven = np.ones_like(time, dtype=bool)
    assert ramp_ceq(time, rising, driven, 0.41, 0.49, 1) == pytest.approx(200e-12, rel=1e-6)
    falling = 0.52 - (rising - 0.38)
    assert ramp_ceq(time, falling, driven, 0.41, 0.49, -1) == pytest.approx(200e-12, rel=1e-6)
    time, rising = ramp_case(100e-12)
    assert ramp_ceq(time, rising, driven, 0.41, 0.49, 1) == pytest.approx(100e-12, rel=1e-6)


def test_ramp_uses_the_driven_stretch_only():
    time, rising = ramp_case(200e-12)
    driven = time < 60e-6
    # an undriven flat part inside the window must not flatten the slope
    voltage = np.where(driven, rising, rising[driven][-1])
    assert ramp_ceq(time, voltage, driven, 0.41, 0.49, 1) == pytest.approx(200e-12, rel=1e-6)


def test_ramp_wrong_sign_or_missing_fails():
    time, rising = ramp_case(200e-12)
    driven = np.ones_like(time, dtype=bool)
    with pytest.raises(MeasError):
        ramp_ceq(time, rising, driven, 0.41, 0.49, -1)
    with pytest.raises(MeasError):
        ramp_ceq(time, rising, ~driven, 0.41, 0.49, 1)
    with pytest.raises(MeasError):
        ramp_ceq(time[:-1], rising, driven, 0.41, 0.49, 1)
