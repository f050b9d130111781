"""Noise estimate tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from huamix import noise, post
from huamix.measure import MeasureError
from huamix.waveform import TableError

CASES = Path(__file__).parent / "cases"
KT0 = 4 * noise.BOLTZMANN * 290.0 * 100.0
F_LO = 2.44e9


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def trapezoid_gate(t, high=0.5, ramp=0.1):
    """Gate split of a trapezoid LO with ramp as a fraction of the period."""
    phase = (t * F_LO) % 1.0
    rising = np.clip(phase / ramp, 0.0, 1.0)
    falling = np.clip((phase - 0.5) / ramp, 0.0, 1.0)
    return high * (-1.0 + 2.0 * rising - 2.0 * falling)


# Check the dwell weights by hand

def test_weights_of_a_trapezoid():
    # Each ramp of 10 % of a period sweeps -0.5 to +0.5 V evenly, and the
    # flats sit at the ends, 80 % of the time in all
    t = np.arange(0, 50 * 4096) / (4096 * F_LO)
    samples = trapezoid_gate(t)
    splits = [-0.5, 0.0, 0.5]
    weights = noise.dwell_weights(samples, splits)
    # Ramps give 0.2 in all, a quarter to each end and half to the middle
    assert weights == pytest.approx([0.4 + 0.05, 0.1, 0.4 + 0.05], abs=1e-3)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)


def test_weights_follow_the_given_order():
    samples = np.array([-0.5, -0.5, -0.5, 0.5])
    forward = noise.dwell_weights(samples, [-0.5, 0.5])
    backward = noise.dwell_weights(samples, [0.5, -0.5])
    assert forward == pytest.approx([0.75, 0.25])
    assert backward == pytest.approx([0.25, 0.75])


def test_weights_clamp_outside_the_splits():
    weights = noise.dwell_weights(np.array([-2.0, 0.25, 3.0]), [-1.0, 0.0, 1.0])
    assert weights == pytest.approx([1 / 3, 0.75 / 3, 1 / 3 + 0.25 / 3])


def test_weights_need_distinct_splits():
    with pytest.raises(MeasureError, match="distinct"):
        noise.dwell_weights(np.zeros(4), [0.0, 0.1, 0.1])


def test_uniform_samples_ignore_the_time_step():
    # A record dense on one half of each period must not weigh that half more
    coarse = np.arange(0, 20 * 10) / (10 * F_LO)
    fine = np.arange(0, 20 * 1000) / (1000 * F_LO)
    t = np.union1d(coarse, fine[(fine * F_LO) % 1.0 < 0.5])
    square = np.where((t * F_LO) % 1.0 < 0.5, 1.0, 0.0)
    samples = noise.uniform_samples(t, square, F_LO, t[-1] - 10 / F_LO, t[-1])
    assert samples.mean() == pytest.approx(0.5, abs=0.06)


# Check the noise figure arithmetic

def test_square_switch_reads_pi_squared_over_eight():
    # A noiseless square switch of unit held gain passes the source at every
    # split and converts with 2/pi
    gain = 2.0 / math.pi
    samples = np.where(np.arange(1000) < 500, -0.5, 0.5)
    average = noise.held_average(samples, [-0.5, 0.5], [KT0, KT0])
    assert noise.noise_figure_db(average, gain) == pytest.approx(0.912, abs=0.001)


def test_known_noise_figure():
    # Forty times the source at a gain of 2 reads 10log10(40/8)
    samples = np.zeros(10)
    average = noise.held_average(samples, [-0.5, 0.0, 0.5], [1.0, 10 * 4 * KT0, 1.0])
    assert noise.noise_figure_db(average, 2.0) == pytest.approx(10 * math.log10(10 * 4 / 8), abs=1e-9)


def test_noise_figure_rejects_a_zero_gain():
    with pytest.raises(MeasureError, match="gain"):
        noise.noise_figure_db(KT0, 0.0)


def test_held_average_rejects_a_negative_psd():
    with pytest.raises(MeasureError, match="negative"):
        noise.held_average(np.zeros(3), [-1.0, 1.0], [KT0, -KT0])


@pytest.mark.parametrize("held", [[1.2, 0.9], [0.9, 1.2]])
def test_held_excess_takes_the_smaller_gain(held):
    assert noise.held_excess_db(held, 0.9 / (math.pi / 2)) == pytest.approx(0.0, abs=1e-9)


def test_held_excess_sign():
    assert noise.held_excess_db([2.0], 1.0) == pytest.approx(20 * math.log10(2 / (math.pi / 2)))
    assert noise.held_excess_db([1.0], 1.0) < 0.0


@pytest.mark.parametrize("reached", [[0.0, 0.103, 0.2], [0.0, 0.1, 0.197]])
def test_hold_error_takes_the_larger_miss(reached):
    assert noise.hold_error([0.0, 0.1, 0.2], reached) == pytest.approx(0.003)


def test_source_emf():
    assert noise.source_emf(-30.0) == pytest.approx(0.028284, abs=1e-6)


# Check the baseband arithmetic

def test_flicker_corner_of_a_one_over_f_difference():
    # 1/f plus white crosses twice the white level where 1/f equals it
    frequency = np.logspace(3, 7, 41)
    difference = 1e-18 * (1.0 + 2e4 / frequency)
    corner = noise.flicker_corner(frequency, difference)
    assert corner == pytest.approx(2e4, rel=0.03)


def test_flicker_corner_when_the_difference_never_doubles():
    frequency = np.logspace(3, 7, 5)
    assert noise.flicker_corner(frequency, np.full(5, 1e-18)) == pytest.approx(1e3)


def test_flicker_corner_of_nothing_added():
    frequency = np.logspace(3, 7, 5)
    assert noise.flicker_corner(frequency, np.full(5, -1e-22)) is None


@pytest.mark.parametrize("values, key", [({0: 0.3, 63: 0.7}, 63), ({0: 0.7, 63: 0.3}, 0)])
def test_worst_in_both_orders(values, key):
    assert noise.worst(values) == (key, values[key])


# Check the noise post on a written run

def noise_run(path, gain=2.0, psd=None, kelvin=290.0, hold_miss=0.0):
    t = np.arange(0, 130e-9, 4e-12)
    emf = noise.source_emf(-30.0)
    split = trapezoid_gate(t)
    write_table(path / "noise_tran.txt", {
        "time": t,
        "vif": gain * emf * np.cos(2 * np.pi * 1e7 * t),
        "vrf": 0.5 * emf * np.sin(2 * np.pi * 2.45e9 * t),
        "vsplit": split,
    })
    fractions = np.array([-1.0, -0.5, 0.0, 0.5, 1.0, -0.25, 0.25, 0.75, -0.75])
    targets = 0.5 * fractions
    reached = targets + hold_miss * fractions
    if psd is None:
        psd = np.full(fractions.size, 4 * KT0)
    write_table(path / "noise_held.txt", {
        "fraction": fractions, "target": targets, "reached": reached,
        "current": targets * 1e-4, "psd": psd})
    write_table(path / "noise_ac.txt", {"fraction": [-1.0, 1.0], "reached": [-0.5, 0.5],
                                        "gain": [4.0, 3.5]})
    write_table(path / "noise_source.txt", {"kelvin": [kelvin]})


def test_noise_post(tmp_path, run_post):
    noise_run(tmp_path, hold_miss=0.004)
    status, values, error = run_post(["noise", "--dir", str(tmp_path)])
    assert status == 0, error
    # Four times the source at a gain of 2 from the EMF reads 10log10(4/8)
    assert values["nf_dsb_db"] == pytest.approx(10 * math.log10(4 / 8), abs=0.01)
    assert values["conversion_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert values["gate_hold_error_v"] == pytest.approx(0.004, abs=1e-9)
    assert values["held_excess_db"] == pytest.approx(20 * math.log10(3.5 / (math.pi / 2 * 2)), abs=0.01)
    assert values["split_count"] == 9
    assert "weight" in error


def test_noise_post_with_the_case_tables(tmp_path, run_post):
    noise_run(tmp_path)
    shutil.copy(CASES / "noise_held_garbled.txt", tmp_path / "noise_held.txt")
    status, values, error = run_post(["noise", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "non-numeric" in error


def test_noise_post_missing_held_table(tmp_path, run_post):
    noise_run(tmp_path)
    (tmp_path / "noise_held.txt").unlink()
    status, values, error = run_post(["noise", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "noise_held.txt" in error


def test_noise_post_rejects_a_warm_source(tmp_path, run_post):
    noise_run(tmp_path, kelvin=317.0)
    status, values, error = run_post(["noise", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "317" in error


def test_noise_post_needs_eight_splits(tmp_path, run_post):
    noise_run(tmp_path)
    status, values, error = run_post(["noise", "--dir", str(tmp_path), "--least-splits", "10"])
    assert status == 1 and not values
    assert "fewer than 10" in error


# Check the baseband post on written spectra

def baseband_run(path, added):
    frequency = np.logspace(3, 7, 41)
    floor = 1e-16 * (1.0 + 1e5 / frequency)
    write_table(path / "noise_baseband_32.txt", {"frequency": frequency, "psd": floor})
    for code, (white, corner) in added.items():
        extra = white * (1.0 + corner / frequency)
        write_table(path / f"noise_baseband_{code}.txt",
                    {"frequency": frequency, "psd": floor + extra})


@pytest.mark.parametrize("first, second", [((0.1e-16, 2e4), (0.2e-16, 5e3)),
                                           ((0.2e-16, 5e3), (0.1e-16, 2e4))])
def test_baseband_post_takes_the_worst_code(tmp_path, run_post, first, second):
    baseband_run(tmp_path, {0: first, 63: second})
    status, values, error = run_post(["noise_baseband", "--dir", str(tmp_path),
                                             "--codes", "0,32,63"])
    assert status == 0, error
    assert values["dac_added_db_10m"] == pytest.approx(10 * math.log10(1 + 0.2e-16 / 1.01e-16), abs=0.01)
    assert values["dac_flicker_corner_khz"] == pytest.approx(20.0, rel=0.03)
    assert values["code32_psd_10m_v2hz"] == pytest.approx(1e-16 * 1.01, rel=1e-6)


def test_baseband_post_missing_code(tmp_path, run_post):
    baseband_run(tmp_path, {0: (1e-17, 1e4)})
    status, values, error = run_post(["noise_baseband", "--dir", str(tmp_path),
                                             "--codes", "0,32,63"])
    assert status == 1 and not values
    assert "noise_baseband_63.txt" in error


def test_baseband_post_garbled_spectrum(tmp_path, run_post):
    baseband_run(tmp_path, {0: (1e-17, 1e4)})
    shutil.copy(CASES / "noise_baseband_ragged.txt", tmp_path / "noise_baseband_0.txt")
    status, values, error = run_post(["noise_baseband", "--dir", str(tmp_path),
                                             "--codes", "0,32"])
    assert status == 1 and not values
    assert "header has 2 columns" in error


def test_baseband_post_nothing_added(tmp_path, run_post):
    baseband_run(tmp_path, {0: (0.0, 0.0)})
    status, values, error = run_post(["noise_baseband", "--dir", str(tmp_path),
                                             "--codes", "0,32"])
    assert status == 1 and not values
    assert "no code adds noise" in error


# DAC share in band

def test_share_equal_to_the_floor_adds_three_db():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    difference = np.array([8e-16, 4e-16, 2e-16, 1e-16, 0.5e-16])
    assert noise.share_over_floor_db(frequency, difference, 1e5, 2e-16) == pytest.approx(3.0103, abs=1e-4)
    assert noise.share_over_floor_db(frequency, difference, 1e5, 1e-16) == pytest.approx(4.7712, abs=1e-4)
    assert noise.share_over_floor_db(frequency, difference, 3.1623e5, 1.5e-16) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("difference, at, floor, message", [
    ([1e-16, 1e-16], 1e5, 1e-16, "outside"),
    ([1e-16, np.nan], 2e3, 1e-16, "NaN"),
    ([-3e-16, -3e-16], 2e3, 1e-16, "removes more"),
    ([1e-16, 1e-16], 2e3, 0.0, "floor"),
])
def test_share_garbled_fails(difference, at, floor, message):
    with pytest.raises(MeasureError, match=message):
        noise.share_over_floor_db(np.array([1e3, 1e4]), np.array(difference), at, floor)
