"""Phase noise and jitter model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import jitter, loopmodel, noise  # noqa: E402
from slotune.loopmodel import Loop  # noqa: E402
from slotune.noise import NoiseError  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

PERIOD = 250e-12


def typical(**changes):
    values = dict(ratio=16, icp=175e-6, r=6e3, cp=130e-15, kv=0.93e9, lsb=430e-6)
    values.update(changes)
    return Loop(**values)


def kicked_record(shifts, kicks, offsets=(0.0, 0.3, 0.5, 0.8)):
    """Crossings of a ring and its reference, with each kick moving every later crossing by -shift/(2 pi) periods."""
    pairs = []
    for offset in offsets:
        reference = (np.arange(60) + offset) * PERIOD
        moved = reference.copy()
        for kick, shift in zip(kicks, shifts):
            moved[reference > kick] -= shift / (2 * math.pi) * PERIOD
        pairs.append((moved, reference))
    return pairs


# Impulse sensitivity

def test_kick_shifts_recover_each_kick():
    kicks = np.array([2.1, 4.3, 6.6, 8.9, 11.2]) * PERIOD
    shifts = np.array([0.02, -0.01, 0.005, 0.03, 0.0])
    found = noise.kick_shifts(kicked_record(shifts, kicks), kicks, PERIOD, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-9)


def test_earlier_edges_are_a_positive_shift():
    kicks = np.array([2.1, 4.3]) * PERIOD
    pairs = kicked_record([0.02, 0.02], kicks)
    assert np.all(noise.kick_shifts(pairs, kicks, PERIOD, PERIOD) > 0)
    swapped = [(reference, moved) for moved, reference in pairs]
    assert noise.kick_shifts(swapped, kicks, PERIOD, PERIOD) == pytest.approx([-0.02, -0.02], abs=1e-9)


def test_kick_shifts_skip_the_settling_crossings():
    kicks = np.array([2.1, 4.3]) * PERIOD
    pairs = kicked_record([0.02, 0.01], kicks)

    # Disturb the first crossing after each kick, as the amplitude's recovery does
    for moved, reference in pairs:
        for kick in kicks:
            first = np.argmax(reference > kick)
            if reference[first] < kick + 0.5 * PERIOD:
                moved[first] += 0.1 * PERIOD
    found = noise.kick_shifts(pairs, kicks, PERIOD, 0.6 * PERIOD)
    assert found == pytest.approx([0.02, 0.01], abs=1e-9)


def test_kick_shifts_refuse_bad_records():
    kicks = np.array([2.1, 4.3]) * PERIOD
    pairs = kicked_record([0.02, 0.01], kicks)
    with pytest.raises(NoiseError):
        noise.kick_shifts([(pairs[0][0][:50], pairs[0][1])], kicks, PERIOD, PERIOD)
    with pytest.raises(NoiseError):
        noise.kick_shifts([(pairs[0][0] + PERIOD / 2, pairs[0][1])], kicks, PERIOD, PERIOD)
    with pytest.raises(NoiseError):
        noise.kick_shifts(pairs, kicks[::-1], PERIOD, PERIOD)
    with pytest.raises(NoiseError):
        noise.kick_shifts([(np.array([np.nan, 1.0]), np.array([0.0, 1.0]))], kicks, PERIOD, PERIOD)


def test_kick_phases_from_the_last_rise():
    rises = np.arange(10) * PERIOD + 3e-12
    kicks = rises[[2, 5, 7]] + np.array([0.25, 0.0, 0.9]) * PERIOD
    assert noise.kick_phases(kicks, rises, PERIOD) == pytest.approx([0.25, 0.0, 0.9], abs=1e-9)
    with pytest.raises(NoiseError):
        noise.kick_phases([0.0], rises, PERIOD)


def test_fourier_fit_gives_rms_and_dc():
    phases = (np.arange(14) + 0.3) / 14
    values = 0.3 + 1.0 * np.cos(2 * math.pi * phases) + 0.5 * np.sin(4 * math.pi * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert noise.isf_dc(coefficients) == pytest.approx(0.3)
    assert noise.isf_rms(coefficients) == pytest.approx(math.sqrt(0.09 + 0.5 + 0.125))
    assert noise.fourier_value(coefficients, [0.0, 0.125]) == pytest.approx([1.3, 0.3 + math.cos(math.pi / 4) + 0.5])
    with pytest.raises(NoiseError):
        noise.fourier_fit(phases[:8], values[:8])


# Device noise

def test_split_spectrum_separates_white_and_flicker():
    frequency = np.geomspace(1e4, 1e8, 5)
    white, flicker = 2e-22, 3e-18
    found = noise.split_spectrum(frequency, np.sqrt(white + flicker / frequency))
    assert found == pytest.approx((white, flicker), rel=1e-6)
    with pytest.raises(NoiseError):
        noise.split_spectrum(frequency, [1e-11, np.nan, 1e-11, 1e-11, 1e-11])
    with pytest.raises(NoiseError):
        noise.split_spectrum(frequency[:2], [1e-11, 1e-11])


def test_cycle_source_white_takes_the_square_and_flicker_the_mean():
    gamma = np.array([2.0, -2.0, 2.0, -2.0])
    white, flicker = noise.cycle_source(gamma, np.full(4, 1e-22), np.full(4, 1e-18))
    assert white == pytest.approx(4e-22)
    assert flicker == pytest.approx(0.0, abs=1e-40)
    white, flicker = noise.cycle_source(np.full(4, 2.0), np.full(4, 1e-22), np.full(4, 1e-18))
    assert (white, flicker) == pytest.approx((4e-22, 4e-18))

    # Noise only where the ISF is large counts fully, and where it is zero counts not at all
    white, _ = noise.cycle_source(np.array([3.0, 0.0]), np.array([1.0, 0.0]), np.zeros(2))
    assert white == pytest.approx(4.5)
    white, _ = noise.cycle_source(np.array([3.0, 0.0]), np.array([0.0, 1.0]), np.zeros(2))
    assert white == 0
    with pytest.raises(NoiseError):
        noise.cycle_source(gamma, np.full(3, 1e-22), np.full(4, 1e-18))
    with pytest.raises(NoiseError):
        noise.cycle_source(gamma, np.full(4, -1e-22), np.full(4, 1e-18))


def test_free_running_matches_the_isf_formula():
    # L = Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2) with a normalised ISF of rms 0.5 and q_max 200 fC
    q_max, gamma_rms, current = 200e-15, 0.5, 1e-22
    white = (gamma_rms / q_max) ** 2 * current
    level = noise.ssb_dbc(noise.free_running(np.array([1e6]), white, 0.0))[0]
    expected = 10 * math.log10(gamma_rms ** 2 * current / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert noise.free_running(np.array([1e3]), 0.0, 1.0)[0] == pytest.approx(1e-3 / (2 * math.pi * 1e3) ** 2)


def test_duty_weights_white_by_duty_and_flicker_by_its_square():
    assert noise.duty_weighted(1.0, 1.0, 0.25) == pytest.approx((0.25, 0.0625))
    for duty in (0, 1.5, -0.1):
        with pytest.raises(NoiseError):
            noise.duty_weighted(1.0, 1.0, duty)


def test_resistor_current():
    assert noise.resistor_current(6e3, 300.15) == pytest.approx(4 * 1.380649e-23 * 300.15 / 6e3)


# Transfers

def test_highpass_limits():
    loop = typical()
    low = abs(noise.highpass(loop, np.array([1e4]))[0])
    double = abs(noise.highpass(loop, np.array([2e4]))[0])
    assert low < 1e-2
    assert double / low == pytest.approx(4, rel=0.05)
    assert 0.5 < abs(noise.highpass(loop, np.array([100e6]))[0]) < 2


def test_integral_lowpass_limits():
    loop = typical()
    assert abs(noise.integral_lowpass(loop, np.array([1e4]))[0]) == pytest.approx(1, rel=1e-2)
    assert abs(noise.integral_lowpass(loop, np.array([100e6]))[0]) < 0.1
    total = noise.integral_lowpass(loop, np.array([1e6])) + \
        loopmodel.open_loop(loop, np.array([1e6]), ("proportional",)) / (1 + loopmodel.open_loop(loop, np.array([1e6])))
    assert total == pytest.approx(noise.reference_lowpass(loop, np.array([1e6])))


def test_vp_phase_below_and_above_the_filter_pole():
    loop = typical()
    assert abs(noise.vp_phase(loop, np.array([1e4]))[0]) == pytest.approx(loop.kv * loop.r / 1e4, rel=1e-3)
    far = 1e3 / (2 * math.pi * loop.r * loop.cp)
    expected = loop.kv / (2 * math.pi * far * loop.cp) / far
    assert abs(noise.vp_phase(loop, np.array([far]))[0]) == pytest.approx(expected, rel=1e-3)


def test_sigma_delta_and_sampler_at_low_frequency():
    loop = typical()
    dither = loop.lsb * loop.period
    output = 2 * math.pi * loop.ratio / loop.period
    assert noise.sigma_delta_phase(loop, np.array([1e3]))[0] == pytest.approx(
        output ** 2 * dither ** 2 / 12 * 2 * loop.period, rel=1e-6)
    assert noise.sigma_delta_phase(loop, np.array([1 / loop.period]))[0] == pytest.approx(0, abs=1e-30)
    assert noise.sampler_phase(loop, np.array([1e3]))[0] == pytest.approx(
        output ** 2 * (2 / 3) * (dither / 2) ** 2 * 2 * loop.period, rel=1e-2)


# Integration

def test_flat_phase_noise_integrates_to_closed_form():
    frequency = noise.band()
    level = -100
    phase_noise = np.full(len(frequency), 2 * 10 ** (level / 10))
    expected = math.sqrt(2 * 10 ** (level / 10) * (1e8 - 1e4)) / (2 * math.pi * 4e9)
    assert noise.jitter_s(frequency, phase_noise, 4e9) == pytest.approx(expected, rel=1e-9)


def test_falling_phase_noise_integrates_to_closed_form():
    frequency = noise.band()
    phase_noise = 1e2 / frequency ** 2
    expected = math.sqrt(1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4e9)
    assert noise.jitter_s(frequency, phase_noise, 4e9) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_bad_spectra():
    frequency = noise.band()
    with pytest.raises(NoiseError):
        noise.jitter_s(frequency, -np.ones(len(frequency)), 4e9)
    with pytest.raises(NoiseError):
        noise.jitter_s(frequency[::-1], np.ones(len(frequency)), 4e9)
    with pytest.raises(NoiseError):
        noise.jitter_s(frequency, np.ones(len(frequency) - 1), 4e9)


def test_total_is_the_rms_sum():
    assert noise.total_s([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.total_s([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(NoiseError):
        noise.total_s([])


def test_sampler_sigma_sums_the_random_sources_alone():
    frequency = noise.band(1e4, jitter.SAMPLER_HIGHEST_HZ)
    assert jitter.SAMPLER_HIGHEST_HZ == pytest.approx(125e6)
    flat = np.full(len(frequency), 1e-14)
    spectra = {"ring": 3 * flat, "resistor": flat, "pump": 0 * flat, "bias": 0 * flat,
               "sigma_delta": 1e6 * flat, "sampler": 1e6 * flat}
    expected = math.sqrt(4e-14 * (125e6 - 1e4)) / (2 * math.pi * 4e9)
    assert noise.sampler_sigma_s(frequency, spectra, 4e9) == pytest.approx(expected, rel=1e-9)

    # Give the edge time, which halves when the output frequency doubles
    assert noise.sampler_sigma_s(frequency, spectra, 8e9) == pytest.approx(expected / 2, rel=1e-9)


def test_sampler_sigma_fails_without_a_source_or_with_a_garbled_one():
    frequency = noise.band()
    flat = np.full(len(frequency), 1e-14)
    with pytest.raises(NoiseError, match="pump"):
        noise.sampler_sigma_s(frequency, {"ring": flat, "resistor": flat, "bias": flat}, 4e9)
    with pytest.raises(NoiseError):
        noise.sampler_sigma_s(frequency, {"ring": flat, "resistor": flat, "bias": flat, "pump": -flat}, 4e9)
    with pytest.raises(NoiseError):
        noise.sampler_sigma_s(frequency, {"ring": flat, "resistor": flat, "bias": flat, "pump": flat[:-1]}, 4e9)


# Bench measurements

def write_spectra(path, names, rows):
    header = " ".join(f"frequency {name}" for name in names)
    lines = [header] + [" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_spectra_and_device_groups(tmp_path):
    path = tmp_path / "noise_spectra.txt"
    names = ["onoise_spectrum", "onoise_n.xbias.nmn_ref1", "onoise_n.xbias.nmn_ref1_id",
             "onoise_n.xbias.nmn_ref1_id", "onoise_n.xpump.nmp_source1", "onoise_n.xpump.nmp_source1_1overf",
             "onoise_r.xfilter.rtop", "onoise_r.xfilter.rtop_thermal"]
    rows = [[f, 5e-12, 3e-12, 3e-12, 9.0, 4e-12, 4e-12, 1e-12, 1e-12] for f in (1e4, 1e5, 1e6)]
    write_spectra(path, names, rows)
    frequency, spectra = jitter.read_spectra(path)
    assert frequency == pytest.approx([1e4, 1e5, 1e6])
    assert spectra["onoise_n.xbias.nmn_ref1_id"] == pytest.approx([3e-12] * 3)
    totals = jitter.device_totals(spectra)
    assert set(totals) == {"n.xbias.nmn_ref1", "n.xpump.nmp_source1", "r.xfilter.rtop"}
    assert jitter.group_power(totals, ("n.xbias.",)) == pytest.approx([9e-24] * 3)
    with pytest.raises(MeasureError):
        jitter.group_power(totals, ("n.xring.",))


def test_read_spectra_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectra(tmp_path / "none.txt")
    path = tmp_path / "noise_garbled.txt"
    path.write_text("frequency onoise_spectrum\n1e4 1e-11\n1e5 x\n1e6 1e-11\n")
    with pytest.raises(MeasureError):
        jitter.read_spectra(path)
    path.write_text("frequency other\n1e4 1e-11\n1e5 1e-11\n1e6 1e-11\n")
    with pytest.raises(MeasureError):
        jitter.read_spectra(path)


def pulse_record(path, up, dn):
    """A PFD record with one up and one dn pulse a 1 ns cycle, of the widths given in ps."""
    time = np.arange(0, len(up) * 1000 + 1000, 1.0) * 1e-12
    table = {"v(up)": np.zeros_like(time), "v(dn)": np.zeros_like(time)}
    for k, (width_up, width_dn) in enumerate(zip(up, dn)):
        start = (k + 0.5) * 1e-9
        table["v(up)"][(time >= start) & (time < start + width_up * 1e-12)] = 0.7
        table["v(dn)"][(time >= start) & (time < start + width_dn * 1e-12)] = 0.7
    rows = zip(time, table["v(up)"], table["v(dn)"])
    lines = [" time v(up) v(dn)"] + [f" {t:.6e} {a:.4f} {b:.4f}" for t, a, b in rows]
    path.write_text("\n".join(lines) + "\n")


def test_on_time_takes_the_shortest_pulse_of_each_in_either_order(tmp_path):
    path = tmp_path / "noise_pfd.txt"
    pulse_record(path, [40, 16, 60], [16, 40, 20])
    first = jitter.on_time(path, 0.7)
    pulse_record(path, [60, 16, 40], [20, 40, 16])
    assert jitter.on_time(path, 0.7) == pytest.approx(first)
    assert first == pytest.approx(16e-12, abs=1.5e-12)
    pulse_record(path, [20, 30, 40], [60, 50, 40])
    assert jitter.on_time(path, 0.7) == pytest.approx(30e-12, abs=1.5e-12)
    pulse_record(path, [20], [20])
    with pytest.raises(MeasureError):
        jitter.on_time(path, 0.7)


def test_ring_terms_sum_nodes_and_devices():
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = 2e15
    isf = {node: {"coefficients": coefficients} for node in (1, 2, 3)}
    points = [{"nmos": (1e-22, 1e-18), "pmos": (2e-22, 0.0), "rest": (0.0, 0.0)} for _ in range(4)]
    white, flicker = jitter.ring_terms(isf, points, np.arange(4) / 4)
    assert white == pytest.approx(3 * 4e30 * 3e-22)
    assert flicker == pytest.approx(3 * 4e30 * 1e-18)


def test_kick_schedule_steps_each_node_through_its_cycle():
    kicks = jitter.kick_schedule(PERIOD, start=0.0)
    assert len(kicks) == jitter.KICKS
    for node in (1, 2, 3):
        times = np.array([time for owner, time in kicks if owner == node])
        phases = np.sort(np.mod(times / PERIOD, 1))
        assert np.diff(phases) == pytest.approx(np.full(len(phases) - 1, 1 / len(phases)), abs=1e-9)


def test_kick_sources_carry_the_charge():
    line = jitter.kick_sources([(1, 1e-9)]).split("\n")[0]
    values = [float(word.rstrip("p")) for word in line[line.index("(") + 1:-1].split()]
    times, currents = np.array(values[0::2]) * 1e-12, np.array(values[1::2])
    times[0] = 0
    assert np.trapezoid(currents, times) == pytest.approx(jitter.KICK_CHARGE, rel=1e-6)


class FakeCorner:
    vdd, name = 0.7, "tt"

    def preamble(self):
        return '.include "header.spice"\n.include "cells.spice"\n.param cwire=0.15f'

    def crossed(self):
        return False


def test_decks_fill_every_placeholder():
    corner = FakeCorner()
    deck = jitter.isf_deck(corner, 48, 0.35, jitter.kick_schedule(PERIOD), 25e-9)
    assert deck.startswith("* Ring impulse sensitivity") and "ikick3 0 n3 pwl(" in deck
    deck = jitter.ring_noise_deck(corner, 48, 0.35, [[0.1, 0.2, 0.3]], 0)
    assert "alter vhold3 dc = 0.300000" in deck and ".options sparse" in deck
    assert deck.index("option rshunt=1e+09") < deck.index("noise v(sense1)")
    deck = jitter.pump_deck(corner, 0.35, 6)
    assert "alter vup_source dc = 0.7" in deck and ".options sparse" in deck
    for text in (jitter.isf_deck(corner, 48, 0.35, jitter.kick_schedule(PERIOD), 25e-9),
                 jitter.ring_noise_deck(corner, 48, 0.35, [[0.1, 0.2, 0.3]], 0), jitter.pump_deck(corner, 0.35, 6)):
        assert "klu" not in text.lower() or "noise" not in text.lower()
