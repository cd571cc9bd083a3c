import math

import numpy as np
import pytest

from goorc import DesignError, regeneration, window
from goorc.stimulus import HALFWIDTH_S, TEMPLATE_PEAK_V

VOLTAGE = np.linspace(-0.6, 0.6, 241)
LEVELS = np.array(regeneration.LEVELS)


def falling(g_rest, fall_per_volt):
    """A linear load whose conductance falls linearly with the template level."""
    conductance = g_rest - fall_per_volt * LEVELS
    return regeneration.Surface(LEVELS, VOLTAGE, conductance[:, None] * VOLTAGE[None, :])


def test_linear_load_decays_by_tau_through_both_step_sizes():
    capacitance, conductance = 1e-12, 100e-6
    load = falling(conductance, 0.0).function()
    v = regeneration.integrate(load, capacitance, 10e-9, 20e-9, 0.1)
    assert v == pytest.approx(0.1 * math.exp(-1.0), rel=0.002)


def test_gain_of_a_falling_conductance_by_hand():
    # g = g0 - a |v_lo|, so ln G = a (vpp/2)(2/pi) 2 ns / C, the envelope's area being 2 ns
    capacitance, fall = 1e-12, 200e-6 / TEMPLATE_PEAK_V
    surface = falling(100e-6, fall)
    expected = math.exp(fall * TEMPLATE_PEAK_V * 2 / math.pi * HALFWIDTH_S / capacitance)
    assert regeneration.gain(surface.function(), capacitance) == pytest.approx(expected, rel=0.005)
    assert regeneration.small_signal_gain(surface.slopes(), surface.levels, capacitance) == pytest.approx(expected, rel=0.005)
    assert regeneration.gain_ceiling(surface.slopes(), capacitance) == pytest.approx(math.exp(200e-6 * 4e-9 / capacitance))


def test_swing_conductance_by_hand():
    surface = falling(100e-6, 200e-6 / TEMPLATE_PEAK_V)
    assert regeneration.swing_conductance(surface.slopes(), surface.levels) == pytest.approx(100e-6 - 200e-6 * 2 / math.pi, rel=0.002)


def test_signal_charge_reaches_the_output():
    # an ideal sign switch and no load: the output is the charge over C
    switching = window.Switching(np.array([-0.4, -1e-9, 1e-9, 0.4]), np.array([-1.0, -1.0, 1.0, 1.0]))
    charge, _ = window.signal_charge(1e-3, switching, 0.0)
    load = falling(0.0, 0.0).function()
    signal = lambda t: regeneration.echo_current(t, 1e-3, switching, 0.0, 1.0, 0.0)
    v = regeneration.integrate(load, 1e-12, 5e-9, 25e-9, signal=signal)
    assert v == pytest.approx(charge / 1e-12, rel=0.002)


@pytest.mark.parametrize("first, second, expected", [(100e-6, 20e-6, 1.05), (20e-6, 100e-6, 0.99)])
def test_k_star_by_hand_in_both_senses(first, second, expected):
    assert regeneration.k_star(first, second, 1.0, 1.04) == pytest.approx(expected)


def test_k_star_of_a_flat_conductance_fails():
    with pytest.raises(DesignError, match="does not move"):
        regeneration.k_star(50e-6, 50e-6, 1.0, 1.04)


def figures(rest, swing, gain=1.2, other=1.2):
    return {"k_star_rest": rest, "k_star_swing": swing, "gain": gain, "gain_other": other}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_window_picks_the_smallest_rest_and_largest_swing_in_either_order(order):
    values = {"tt": figures(1.07, 1.03), "ss": figures(1.10, 1.05)}
    edges = regeneration.window_edges({name: values[name] for name in order}, 0.01)
    assert edges["k_max"] == pytest.approx(1.06) and edges["k_max_corner"] == "tt"
    assert edges["k_grows"] == pytest.approx(1.05) and edges["k_grows_corner"] == "ss"
    assert edges["grows_everywhere"] and edges["k_star_rest_spread"] == pytest.approx(0.03)


def test_an_empty_window_is_reported():
    edges = regeneration.window_edges({"tt": figures(1.06, 1.03), "ss": figures(1.09, 1.055)}, 0.01)
    assert not edges["grows_everywhere"]
    with pytest.raises(DesignError, match="no corner"):
        regeneration.window_edges({}, 0.01)


def test_gain_change_with_k_is_reported():
    edges = regeneration.window_edges({"tt": figures(1.07, 1.03, 1.20, 1.26)}, 0.01)
    assert edges["gain_change"] == pytest.approx(0.05)


def test_missing_level_sweep_fails():
    curves = {(1.0, f"level{j}"): (VOLTAGE, VOLTAGE * 1e-4) for j in range(len(LEVELS)) if j != 4}
    with pytest.raises(DesignError, match="no load current sweep at template level 200 mV"):
        regeneration.surface(curves, 1.0)


def test_garbled_surfaces_fail():
    with pytest.raises(DesignError, match="not a rising uniform grid"):
        regeneration.Surface(LEVELS, VOLTAGE[::-1], np.zeros((len(LEVELS), len(VOLTAGE))))
    with pytest.raises(DesignError, match="shape"):
        regeneration.Surface(LEVELS, VOLTAGE, np.zeros((3, len(VOLTAGE))))
    with pytest.raises(DesignError, match="at rest"):
        regeneration.Surface(LEVELS + 0.05, VOLTAGE, np.zeros((len(LEVELS), len(VOLTAGE))))


def test_scaled_surface_is_linear_in_the_scale():
    first, second = falling(100e-6, 0.0), falling(60e-6, 0.0)
    middle = regeneration.scaled(first, second, 1.0, 1.04, 1.02)
    assert middle.slope(0) == pytest.approx(80e-6)


def test_averaged_load_and_envelope_gain_by_hand():
    # an averaged slope falling as g0 - a A gives ln G = a (peak)(2 ns)/C, the envelope's area being 2 ns
    capacitance, fall = 1e-12, 100e-6 / TEMPLATE_PEAK_V
    slopes = 100e-6 - fall * LEVELS
    expected = math.exp(fall * TEMPLATE_PEAK_V * HALFWIDTH_S / capacitance)
    assert regeneration.envelope_gain(slopes, LEVELS, capacitance) == pytest.approx(expected, rel=0.002)
    load = regeneration.averaged(falling(100e-6, 0.0), slopes)
    assert load(0.01, 0.2) == pytest.approx((100e-6 - fall * 0.2) * 0.01)
    assert regeneration.gain(load, capacitance, regeneration.amplitude) == pytest.approx(expected, rel=0.005)


def test_averaging_the_held_levels_over_the_carrier_keeps_a_linear_gain():
    capacitance, fall = 1e-12, 200e-6 / TEMPLATE_PEAK_V
    surface = falling(100e-6, fall)
    assert regeneration.averaged_held_gain(surface.slopes(), LEVELS, capacitance) == pytest.approx(
        regeneration.gain(surface.function(), capacitance), rel=0.005)


def test_missing_averaged_current_fails(monkeypatch, tmp_path):
    from conftest import ROOT
    from goorc import kits
    setting = kits.open("sky130", ROOT)
    monkeypatch.setattr(regeneration.spice, "run", lambda *args, **kwargs: "s0l0 = -1e-7\n")
    with pytest.raises(DesignError, match="no averaged current at scale 1 and amplitude 50 mV"):
        regeneration.swing_slopes(setting, setting.corners[0], tmp_path)


def test_top_slope_by_hand():
    # the amplitude runs from 0.3 V to the 0.4 V peak and back over the top nanosecond, 0.35 V on average
    slopes = 100e-6 - 200e-6 * LEVELS / TEMPLATE_PEAK_V
    assert regeneration.top_slope(slopes, LEVELS) == pytest.approx(100e-6 - 200e-6 * 0.35 / TEMPLATE_PEAK_V, rel=0.001)
