import math

import numpy as np
import pytest

from bogstripshaper import model
from bogstripshaper.measure import ELECTRON, MeasureError, nodeset

T = model.TIME_SCALE
TAU = 40e-9
CF = 400e-15
RATIO = 2.0
CHARGE = 10e-15
FLAT = (np.array([1.0]), np.array([1.0]))


def pair(tau):
    """Two equal real poles, as a biquad of Q = 0.5."""
    return np.array([1.0]), np.array([(tau / T) ** 2, 2 * tau / T, 1.0])


def crrc(order, tau=TAU, cdet=50e-12):
    """An ideal csa, a cancelled pole-zero stage of time constant tau and order further poles at tau."""
    sections = {"first": FLAT, "second": FLAT, "output_poles": FLAT}
    if order >= 2:
        sections["first"] = pair(tau)
    if order >= 4:
        sections["second"] = pair(tau)
    if order % 2:
        sections["output_poles"] = (np.array([1.0]), np.array([tau / T, 1.0]))
    return model.Model(cf=CF, gain_loop=math.inf, tau_f=1e-3, rise=FLAT, pz_ratio=RATIO, tau_z=1e-3, tau_0=tau,
                       stage1=FLAT, divider=1.0, divider_poles=FLAT, output_gain=1.0, cdet=cdet, **sections)


@pytest.mark.parametrize("order", [1, 2, 4])
def test_crrc_peak_time_and_amplitude(order):
    when, top = crrc(order).peak(CHARGE)
    step = CHARGE * RATIO / CF
    assert when == pytest.approx(order * TAU, rel=2e-3)
    assert top == pytest.approx(step * order ** order * math.exp(-order) / math.factorial(order), rel=1e-3)


def test_crrc4_peak_falls_with_charge_deficit():
    ideal = crrc(4).peak(CHARGE)[1]
    finite = model.replace(crrc(4), gain_loop=1000.0)
    deficit = 1 / (1 + (50e-12 + CF) / (1000.0 * CF))
    assert finite.peak(CHARGE)[1] == pytest.approx(ideal * deficit, rel=1e-6)
    assert finite.charge_gain() * CF == pytest.approx(deficit)


def test_crrc_parallel_white_noise():
    # CR-RC: ENC^2 = e^2 / 8 (i^2 tau + e_n^2 C^2 / tau), one-sided densities
    current = 1e-12
    chain = model.replace(crrc(1), parallel=current ** 2)
    expected = math.e * math.sqrt(current ** 2 * TAU / 8) / ELECTRON
    assert chain.enc() == pytest.approx(expected, rel=0.01)


def test_crrc_series_white_noise_scales_with_capacitance():
    voltage = 1e-9
    for cdet in (50e-12, 100e-12):
        chain = model.replace(crrc(1, cdet=cdet), white=voltage ** 2)
        expected = math.e * math.sqrt(voltage ** 2 * cdet ** 2 / (8 * TAU)) / ELECTRON
        assert chain.enc() == pytest.approx(expected, rel=0.01)


def test_noise_terms_from_a_known_spectrum():
    frequency = np.logspace(2, 9, 141)
    capacitance = 60e-12
    parallel, white, flicker = 1e-25, 1e-18, 3e-13
    omega_c = (2 * math.pi * frequency * capacitance) ** 2
    density = np.sqrt(parallel + omega_c * (white + flicker / frequency))
    found = model.noise_terms(frequency, density, capacitance)
    assert found[0] == pytest.approx(parallel, rel=0.02)
    assert found[1] == pytest.approx(white, rel=0.02)
    assert found[2] == pytest.approx(flicker, rel=0.02)


def test_noise_terms_refuse_a_zero_density():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(MeasureError):
        model.noise_terms(frequency, np.zeros_like(frequency), 50e-12)


def test_rational_fit_recovers_a_known_section():
    frequency = np.logspace(3, 8, 101)
    num, den = np.array([0.5]), np.array([0.02, 0.3, 1.0])
    response = model.evaluate(num, den, frequency)
    found_num, found_den, error = model.fit_section(frequency, np.ones_like(response), response, ((0, 2),), (1e3, 1e8))
    assert error < 1e-6
    assert found_num == pytest.approx(num, rel=1e-6)
    assert found_den == pytest.approx(den, rel=1e-6)


def test_split_takes_the_slowest_pole_and_zero():
    num = np.polymul([2.0], np.array([30.0, 1.0]))
    den = np.polymul([20.0, 1.0], [0.1, 1.0])
    dc, poles, zeros, rest = model.split(num, den, 1, 1)
    assert dc == pytest.approx(2.0)
    assert poles[0] == pytest.approx(20 * T)
    assert zeros[0] == pytest.approx(30 * T)
    assert rest[1] == pytest.approx([0.1, 1.0])


def test_split_refuses_an_unstable_fit():
    with pytest.raises(MeasureError):
        model.split(np.array([1.0]), np.array([1.0, -1.0]), 1)


def test_pole_pair_frequency_and_q():
    omega = 2 * math.pi * 3e6
    q = 0.8
    den = np.array([(1 / (omega * T)) ** 2, 1 / (q * omega * T), 1.0])
    frequency, found_q = model.pole_pair((np.array([1.0]), den))
    assert frequency == pytest.approx(3e6)
    assert found_q == pytest.approx(q)


def test_replay_without_spread_lands_every_channel_on_one_code():
    currents = 4.2e-6 * 1.1 ** np.arange(16)
    curve = 230e-9 * (currents / currents[0]) ** -0.45
    trimmed = model.replay(curve, currents, 5.9, 0.0, 0.0)
    nearest = curve[np.argmin(abs(curve * 1e9 - model.TARGET_NS))] * 1e9
    assert np.all(trimmed == pytest.approx(nearest))


def test_replay_spread_stays_within_a_step():
    currents = 4.2e-6 * 1.1 ** np.arange(16)
    curve = 230e-9 * (currents / currents[0]) ** -0.45
    trimmed = model.replay(curve, currents, 5.9, 0.03, 0.01)
    assert 0 < np.std(trimmed) < 5
    assert np.all(abs(trimmed - model.TARGET_NS) < 0.05 * model.TARGET_NS)


def test_current_spreads_split_common_and_step():
    nominal = np.linspace(4e-6, 30e-6, 16)
    common, step = model.current_spreads(nominal, [nominal * 1.02, nominal * 0.98])
    assert common == pytest.approx(0.02)
    assert step == pytest.approx(0.0, abs=1e-12)


def write(path, text):
    path.write_text(text)
    return path


def test_phasors_of_a_good_record(tmp_path):
    path = write(tmp_path / "ac.txt", "frequency v(a) v(a)\n1e3 1 2\n1e4 3 4\n1e5 5 6\n")
    frequency, found = model.phasors(path, ("a",), 1e5)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert found["a"][2] == 5 + 6j


def test_phasors_missing_truncated_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.phasors(tmp_path / "none.txt", ("a",), 1e5)
    truncated = write(tmp_path / "short.txt", "frequency v(a) v(a)\n1e3 1 2\n1e4 3 4\n1e5 5 6\n")
    with pytest.raises(MeasureError):
        model.phasors(truncated, ("a",), 1e8)
    garbled = write(tmp_path / "bad.txt", "frequency v(a) v(a)\n1e3 1 2\n1e4 x 4\n1e5 5 6\n")
    with pytest.raises(MeasureError):
        model.phasors(garbled, ("a",), 1e5)
    short = write(tmp_path / "cut.txt", "frequency v(a) v(a)\n1e3 1 2\n1e4 3\n1e5 5 6\n")
    with pytest.raises(MeasureError):
        model.phasors(short, ("a",), 1e5)


def test_printed_voltages_missing_or_garbled_fail():
    log = "v(out) = 3.5e-01\nv(xdut.vcm) = 9.9e-01\n"
    assert model.printed_voltages(log, ["out", "xdut.vcm"])["out"] == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        model.printed_voltages(log, ["out", "xdut.csa_ibn"])
    with pytest.raises(MeasureError):
        model.printed_voltages("v(out) = nan\n", ["out"])


def test_impulse_refuses_an_improper_section():
    with pytest.raises(MeasureError):
        model.impulse([(np.array([1.0, 1.0]), np.array([1.0, 1.0]))], np.linspace(0, 1, 11))


def test_a_falling_pulse_fails():
    inverted = model.replace(crrc(4), pz_ratio=-RATIO)
    with pytest.raises(MeasureError):
        inverted.peak(CHARGE)


def test_nodeset_of_a_solution(tmp_path):
    lines = "".join(f"xdut.n{index} = {index / 10:.3e}\n" for index in range(12))
    found = nodeset(write(tmp_path / "solution.txt", lines + "vsupply#branch = -1.0e-03\n"))
    assert found.startswith(".nodeset ")
    assert "v(xdut.n11)=1.1" in found
    assert "branch" not in found


def test_nodeset_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        nodeset(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        nodeset(write(tmp_path / "short.txt", "xdut.n1 = 0.5\n"))
    lines = "".join(f"xdut.n{index} = 0.5\n" for index in range(12))
    with pytest.raises(MeasureError):
        nodeset(write(tmp_path / "bad.txt", lines + "xdut.m = nan\n"))
