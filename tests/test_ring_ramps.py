"""Ring readings with vp held or ramped through the filter"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import ringfit  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

HOLDER = (0.35, 6e3)


def pwl_points(text):
    words = [float(word) for word in text.split()]
    return list(zip(words[::2], words[1::2]))


def lagged(frequency, lag, rate=0.15e9):
    """Samples of a ring on a ramp of vp at rate, read lag volts behind vp at that rate."""
    def samples(low, high, count=60):
        means = np.linspace(low, high, count)
        sign = np.sign(high - low)
        return (means, np.array([frequency(vp - lag * sign) for vp in means]), np.full(count, sign * rate))
    return samples


def line(vp):
    return 4.0e9 * (1 + 0.2 * (vp - 0.35))


# Current into vp

def test_vp_current_holds_a_level_and_leaves_none_to_the_filter():
    steps = [(48, 0, None, 4e-9, 1e-9), (48, 32, 0.41, 0.5e-9, 1e-9), (48, 32, None, 0.5e-9, 1e-9)]
    starts = np.array([0, 5e-9, 6.5e-9, 8e-9])
    points = pwl_points(ringfit.vp_current(steps, starts, HOLDER))
    # 60 mV above the divider through 6 kOhm takes 10 uA
    assert points[0] == (0.0, 0.0) and points[1] == (5e-9, 0.0)
    assert points[2] == (pytest.approx(5.02e-9), pytest.approx(10e-6))
    assert points[3] == (pytest.approx(6.5e-9), pytest.approx(10e-6))
    assert points[4] == (pytest.approx(6.52e-9), 0.0) and points[-1] == (pytest.approx(8e-9), 0.0)


def test_vp_current_ramps_with_the_capacitance_lead():
    steps = [(48, 32, (0.35, 0.75), 0.0, 4e-9), (48, 32, (0.75, -0.05), 0.0, 8e-9)]
    starts = np.array([0, 4e-9, 12e-9])
    points = pwl_points(ringfit.vp_current(steps, starts, HOLDER))
    lead = ringfit.RAMP_CAPACITANCE * 0.1e9
    assert points[0] == (0.0, pytest.approx(lead, rel=1e-5))
    assert points[1] == (pytest.approx(4e-9), pytest.approx(0.4 / 6e3 + lead, rel=1e-5))
    # The falling ramp starts below the rising one's end by twice the lead
    assert points[2] == (pytest.approx(4.02e-9), pytest.approx(0.4 / 6e3 - lead, rel=1e-5))
    assert points[3] == (pytest.approx(12e-9), pytest.approx(-0.4 / 6e3 - lead, rel=1e-5))


def test_ramp_legs_go_up_down_and_back_past_the_rest():
    legs = ringfit.ramp_legs(48, 32, 0.35, -0.08, 0.78, 0.2e-9, rate=0.1e9)
    end = 0.35 + ringfit.RAMP_OVER
    assert [vp for _, _, vp, _, _ in legs] == [(0.35, 0.78), (0.78, 0.78), (0.78, -0.08), (-0.08, -0.08),
                                               (-0.08, pytest.approx(end))]
    assert [settle for _, _, _, settle, _ in legs] == [0.2e-9, 0.0, 0.0, 0.0, 0.0]
    assert [hold for *_, hold in legs] == [pytest.approx(4.3e-9), ringfit.RAMP_HOLD, pytest.approx(8.6e-9),
                                           ringfit.RAMP_HOLD, pytest.approx((end + 0.08) / 0.1e9)]
    with pytest.raises(MeasureError):
        ringfit.ramp_legs(48, 32, 0.35, 0.4, 0.78, 0.2e-9)


# Period samples and the table through them

def test_period_samples_pair_each_period_with_its_vp():
    step = 1e-13
    time = np.arange(0, 6e-9, step)
    vp = 0.1 + 0.1e9 * time
    phase = np.cumsum(line(vp)) * step
    n1 = 0.35 * (1 + np.sin(2 * np.pi * phase))
    table = {"time": time, "v(n1)": n1, "v(vp)": vp}
    steps = [(48, 32, (0.1, 0.7), 0.5e-9, 5.5e-9)]
    [(means, frequencies, rates)] = ringfit.step_fits(table, steps, np.array([0, 6e-9]), 0.7)
    assert np.all(np.diff(means) >= 0) and means[0] > 0.15 and means[-1] < 0.7
    assert np.allclose(frequencies, line(means), rtol=2e-5)
    assert np.allclose(rates, 0.1e9, rtol=1e-6)


def test_period_samples_need_two_periods():
    time = np.arange(0, 2e-9, 1e-12)
    rises = np.array([0.2e-9, 0.45e-9])
    assert len(ringfit.period_samples(time, np.full_like(time, 0.35), rises, rises + 0.1e-9, 0, 2e-9)[0]) == 2
    with pytest.raises(MeasureError, match="fewer than two"):
        ringfit.period_samples(time, np.full_like(time, 0.35), rises, rises + 0.1e-9, 0, 0.4e-9)


def legs_of(frequency, lag=0.0, rest=0.35, low=-0.05, high=0.75, count=60):
    samples = lagged(frequency, lag)
    return [samples(rest, high, count), samples(high, low, 2 * count), samples(low, rest + 0.08, count)]


def curved(vp):
    """A ring that runs 4 GHz at 0.35 V, rises 20 %/V there and flattens towards the top rail."""
    return 4.0e9 * (1 + 0.2 * (vp - 0.35) - 0.2 * (vp - 0.35) ** 2)


def test_ramp_table_reads_a_curve_at_each_point():
    points = [0.0, 0.1, 0.35, 0.6, 0.7]
    values, slopes = ringfit.ramp_table(legs_of(curved), points)
    assert values == [pytest.approx(curved(vp), rel=1e-9) for vp in points]
    assert slopes == [pytest.approx(4.0e9 * (0.2 - 0.4 * (vp - 0.35)), rel=1e-6) for vp in points]


def test_ramp_table_cancels_the_lag_of_the_two_ramps():
    # A lag of 2 mV at 20 %/V reads each ramp 400 ppm off, in opposite directions
    points = [0.0, 0.2, 0.35, 0.7]
    values, slopes = ringfit.ramp_table(legs_of(line, lag=0.002), points)
    assert values == [pytest.approx(line(vp), rel=1e-9) for vp in points]
    assert slopes == [pytest.approx(0.8e9)] * 4
    # Rising ramps alone can't be read
    legs = legs_of(line, lag=0.002)
    with pytest.raises(MeasureError, match="each direction"):
        ringfit.ramp_table([legs[0], tuple(part[:0] for part in legs[1]), legs[2]], [0.5])


def test_ramp_table_takes_the_lag_in_proportion_to_the_rate():
    # Near a turn the ramp slows, and the lag with it
    def turning(rest, high, count=60):
        means = np.linspace(rest, high, count)
        rates = 0.15e9 * (high - means) / (high - rest) + 0.01e9
        return means, line(means - 0.002 * rates / 0.15e9), rates
    rising = turning(0.35, 0.75)
    falling = tuple(part[::-1] for part in turning(0.35, 0.75))
    falling = (falling[0], line(falling[0] + 0.002 * falling[2] / 0.15e9), -falling[2])
    values, _ = ringfit.ramp_table([rising, falling, turning(0.3, 0.4)], [0.5, 0.7])
    assert values == [pytest.approx(line(0.5), rel=1e-9), pytest.approx(line(0.7), rel=1e-9)]


def test_ramp_table_needs_legs_covering_every_point():
    with pytest.raises(MeasureError, match="needs its legs"):
        ringfit.ramp_table([], [0.35])
    # The samples reach down to 20 mV, so a point at 10 mV is read and one at 0 V is not
    values, _ = ringfit.ramp_table(legs_of(line, low=0.02), [0.01, 0.35])
    assert values == [pytest.approx(line(0.01), rel=1e-9), pytest.approx(4.0e9, rel=1e-9)]
    with pytest.raises(MeasureError, match="none within 15 mV"):
        ringfit.ramp_table(legs_of(line, low=0.02), [0.0])
    with pytest.raises(MeasureError, match="each direction"):
        ringfit.ramp_table(legs_of(line, count=4), [0.2])


def test_ramp_table_fails_on_garbled_samples():
    legs = legs_of(line)
    legs[1] = (legs[1][0], legs[1][1][:-1], legs[1][2])
    with pytest.raises(MeasureError):
        ringfit.ramp_table(legs, [0.35])
    legs = legs_of(line)
    legs[0][1][3] = np.nan
    with pytest.raises(MeasureError):
        ringfit.ramp_table(legs, [0.35])


# Run records

def test_analysis_seconds_read_from_the_log():
    assert ringfit.analysis_seconds("...\nTotal analysis time (seconds) = 46.25\n") == 46.25
    with pytest.raises(MeasureError):
        ringfit.analysis_seconds("no such line")
    with pytest.raises(MeasureError):
        ringfit.analysis_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
