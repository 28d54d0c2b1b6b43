# ----------------------------------------------------------------------------
# test_servo.py   Tests of the servo loop model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from luzpar import servo


def loop(**changes):
    values = dict(gain=250.0, coupling=0.24, unity=5e-3, unity_fast=0.25, enter=0.45, release=0.3, linear=10.0,
                  slew_fast=1.0, state_range=1.2, hp_noise=4e-6)
    values.update(changes)
    return servo.Loop(**values)


# ----------------------------------------------------------------------------
# Small-signal loop
# ----------------------------------------------------------------------------

def test_corner_by_hand():
    assert servo.corner_frequency(loop()) == pytest.approx(250 * 0.24 * 5e-3)


def test_response_is_3_db_down_at_the_corner():
    corner = servo.corner_frequency(loop())
    assert abs(servo.response(loop(), corner)) == pytest.approx(1 / math.sqrt(2))
    assert abs(servo.response(loop(), 100 * corner)) == pytest.approx(1, abs=1e-4)


def test_range_and_noise_scale_by_the_coupling():
    assert servo.offset_range(loop()) == pytest.approx(1.2 * 0.24)
    assert servo.noise(loop()) == pytest.approx(4e-6 * 0.24)


def test_electrode_current_at_300_mv():
    assert servo.electrode_current(0.3, 10.6e-12) == pytest.approx(25.44e-9)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_linear_settling_without_saturation():
    # a small step never leaves the linear range, so the residual decays as
    # exp(-2 pi f_hp t) from offset to SETTLED
    quiet = loop(enter=9.0, release=8.0)
    offset = 1e-3
    expected = math.log(offset / servo.SETTLED) / (2 * math.pi * servo.corner_frequency(quiet))
    assert servo.settling_time(quiet, offset) == pytest.approx(expected, rel=0.01)


def test_saturated_step_slews_first():
    # with a saturated pair the state ramps at slew_fast to offset / coupling,
    # and the release comes within the ramp's last millivolts
    slow = servo.settling_time(loop(linear=0.07, slew_fast=0.5), 0.25)
    quick = servo.settling_time(loop(linear=0.07, slew_fast=2.0), 0.25)
    assert slow - quick == pytest.approx(0.25 / 0.24 * (1 / 0.5 - 1 / 2.0), rel=0.05)


def test_saturated_pair_slows_the_normal_state():
    # below release the normal state ramps at 2 pi f_int times linear
    assert servo.settling_time(loop(linear=0.07), 0.25) > servo.settling_time(loop(linear=10.0), 0.25)


def test_positive_loop_is_refused():
    with pytest.raises(servo.ServoError, match="positive"):
        servo.settling_time(loop(coupling=-0.24), 0.1)


def test_offset_beyond_range_is_refused():
    with pytest.raises(servo.ServoError, match="range"):
        servo.settling_time(loop(), 0.3)


def test_thresholds_out_of_order_are_refused():
    with pytest.raises(servo.ServoError, match="thresholds"):
        servo.settling_time(loop(release=0.5), 0.1)
