"""Loop model"""

import math

import numpy as np
import pytest

from dinrex import model


def flat_ota(gain=10.0, pole_hz=None):
    """Return an OTA with a given DC gain and at most one real pole."""
    a1 = 1e-15 if pole_hz is None else 1 / (2 * math.pi * pole_hz)
    rail = [0.9, 1.1]
    vcon = [0.5 - gain * 0.1, 0.5 + gain * 0.1]
    return model.Ota(rail, vcon, (gain,), (a1,))


def linear_charge(slope_pc_per_v=-4.0, at_half_pc=1.0, idle_pc=0.0):
    """Return a charge table that falls linearly with VCON through 1 pC at 0.5 V."""
    vcon = [0.0, 0.25, 0.5, 0.75, 1.0]
    charge = [at_half_pc + slope_pc_per_v * (v - 0.5) for v in vcon]

    # long at every level, so the selector holds its rate
    return model.ChargeTable(vcon, charge, [0.0] * 5, [0.5] * 5, [False] * 5, [True] * 5, idle_pc)


def blocks(**changes):
    values = dict(charge=linear_charge(), ota=flat_ota(), rail_cap_f=1e-9, extra_current_a=0.0)
    values.update(changes)
    return model.Blocks(**values)


FREQ = np.logspace(2, 9, 2001)


def test_operating_vcon_carries_the_load():
    # 1 pC a cycle at 144 MHz is 144 uA, reached at VCON 0.5 V
    assert model.operating_vcon(blocks(), 144e-6, 144) == pytest.approx(0.5, abs=1e-3)

    # A quarter of the cycles needs four times the charge, out of the table
    assert model.operating_vcon(blocks(), 144e-6, 36) is None


def test_control_current_moves_the_operating_point():
    # 36 uA more must come from 0.25 pC more a cycle, 62.5 mV lower on VCON
    vcon = model.operating_vcon(blocks(extra_current_a=36e-6), 144e-6, 144)
    assert vcon == pytest.approx(0.5 - 0.0625, abs=1e-3)


def test_first_order_loop_margin_and_crossover():
    # A flat OTA and the rail's integrator give 90 degrees less the pulse
    # train's delay, crossing where A * |dQ/dV| * f / (2 pi f C) = 1.
    b = blocks()
    gain = model.loop_gain(b, 144e-6, 144, FREQ)
    margin, f_cross = model.phase_margin(FREQ, gain)
    expected = 10 * 4e-12 * 144e6 / (2 * math.pi * 1e-9)
    assert f_cross == pytest.approx(expected, rel=0.01)
    delay_deg = 360 * expected * 0.5 / 144e6
    assert margin == pytest.approx(90 - delay_deg, abs=0.2)


def test_second_pole_takes_margin():
    # A pole at the crossover takes 45 degrees at that frequency
    crossing = 10 * 4e-12 * 144e6 / (2 * math.pi * 1e-9)
    gain = model.loop_gain(blocks(ota=flat_ota(pole_hz=crossing * 100)), 144e-6, 144, FREQ)
    margin_far, _ = model.phase_margin(FREQ, gain)
    gain = model.loop_gain(blocks(ota=flat_ota(pole_hz=crossing)), 144e-6, 144, FREQ)
    margin_near, f_near = model.phase_margin(FREQ, gain)
    assert margin_far > 88
    assert f_near < crossing
    assert 40 < margin_near < 60


def test_swapped_sign_loses_the_margin():
    # Charge that rises with VCON turns the feedback positive
    b = blocks(charge=linear_charge(slope_pc_per_v=4.0))
    vcon = model.operating_vcon(b, 144e-6, 144)
    assert vcon is None or model.phase_margin(FREQ, model.loop_gain(b, 144e-6, 144, FREQ))[0] < 0


def test_least_margin_picks_the_worst_in_either_order():
    # The steeper part of the table crosses higher, where the pulse train's
    # delay takes more phase, so the heavier load has the least margin.
    flags = [False] * 5
    table = model.ChargeTable([0.0, 0.25, 0.5, 0.75, 1.0], [3.0, 2.0, 1.0, 0.5, 0.0],
                              [0.0] * 5, [0.5] * 5, flags, flags, 0.0)
    b = blocks(charge=table)
    heavy, light = 216e-6, 100e-6
    for loads in ((heavy, light), (light, heavy)):
        margin, load, rate, _ = model.least_margin(b, loads, FREQ)
        assert load == heavy and rate == 144
    heavy_margin = model.phase_margin(FREQ, model.loop_gain(b, heavy, 144, FREQ))[0]
    light_margin = model.phase_margin(FREQ, model.loop_gain(b, light, 144, FREQ))[0]
    assert heavy_margin < light_margin


def test_ripple_of_a_known_charge():
    # 1 pC on 1 nF is 1 mV
    assert model.ripple(blocks(), 144e-6, 144) == pytest.approx(1e-3, rel=0.01)


def test_threshold_between_levels():
    table = linear_charge()
    assert table.threshold([True, True, False, False, False]) == pytest.approx(0.375)
    assert table.threshold([False] * 5) < 0
    assert table.threshold([True] * 5) > 1


def test_fit_recovers_a_known_response():
    freq = np.logspace(1, 9, 161)
    truth = model.Ota([0.9, 1.1], [0, 1], (25.0, 5e-5), (3e-5, 4e-13))
    numerator, denominator = model.fit_ota(freq, truth.response(freq))
    assert numerator == pytest.approx((25.0, 5e-5), rel=1e-3)
    assert denominator == pytest.approx((3e-5, 4e-13), rel=1e-3)


def test_measured_points_stand_inside_their_range():
    # A measured response of half the fitted one is used inside its range only
    freq = np.logspace(2, 6, 41)
    fitted = model.Ota([0.9, 1.1], [0, 1], (10.0,), (1e-9,))
    ota = model.Ota([0.9, 1.1], [0, 1], (10.0,), (1e-9,), tuple(freq),
                    tuple(0.5 * fitted.response(freq)))
    assert abs(ota.response([1e4])[0]) == pytest.approx(5.0, rel=1e-3)
    assert abs(ota.response([1e8])[0]) == pytest.approx(abs(fitted.response([1e8])[0]))


def test_fit_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.fit_ota([1, 2, 3], [1, 1, 1])
    with pytest.raises(model.ModelError):
        model.fit_ota(np.logspace(1, 6, 10), [float("nan")] * 10)


def test_charge_table_rejects_missing_or_garbled_readings():
    with pytest.raises(model.ModelError):
        model.ChargeTable([0, 1], [1, 0], [0, 0], [0, 0], [0, 0], [0, 0], 0.0)
    with pytest.raises(model.ModelError):
        model.ChargeTable([0, 0.3, 0.6, 0.9], [1, 0.5, float("nan"), 0], [0] * 4, [0] * 4,
                          [0] * 4, [0] * 4, 0.0)
    with pytest.raises(model.ModelError):
        model.ChargeTable([0, 0.6, 0.3, 0.9], [1, 0.5, 0.2, 0], [0] * 4, [0] * 4,
                          [0] * 4, [0] * 4, 0.0)


def test_blocks_reject_an_implausible_cap():
    with pytest.raises(model.ModelError):
        blocks(rail_cap_f=1.0)


def fast_network():
    """Return an OTA network with a gain of 10 and time constants far below the loop's."""
    return model.OtaNetwork(10.0, 1e-9, 1e-9, 1e-8, 1.0, 1.0)


def test_simulation_holds_the_operating_point():
    b = blocks(network=fast_network())
    times, rails, vcons, rates = model.simulate(b, lambda t: 144e-6, 2e-6)
    assert rails[-1] == pytest.approx(1.0, abs=1e-3)
    assert vcons[-1] == pytest.approx(0.5, abs=0.01)
    assert set(rates) == {144}


def test_step_deviation_grows_as_the_cap_shrinks():
    net = fast_network()
    big = model.step_deviation(blocks(network=net), 60e-6, 140e-6, settle_s=1e-6, after_s=2e-6)
    small = model.step_deviation(blocks(network=net, rail_cap_f=0.5e-9), 60e-6, 140e-6,
                                 settle_s=1e-6, after_s=2e-6)
    assert 0 < big < small


def test_selector_steps_down_without_long_and_up_on_full():
    selector = model.Selector(144)
    # seen starts set, so the first period holds the rate
    for _ in range(128):
        selector.clock(False, False)
    assert selector.rate == 144
    for _ in range(128):
        selector.clock(False, False)
    assert selector.rate == 36
    for _ in range(128):
        selector.clock(False, False)
    assert selector.rate == 18
    for _ in range(8):
        selector.clock(True, True)
    assert selector.rate == 36


def test_selector_enables_one_cycle_in_four_at_36():
    selector = model.Selector(36)
    enabled = []
    for _ in range(64):
        enabled.append(selector.enabled())
        selector.clock(False, True)
    assert sum(enabled) == 16


def test_rail_noise_of_a_flat_spectrum():
    freq = np.linspace(1e3, 101e3, 101)
    assert model.rail_noise(freq, [1e-6] * 101, 101e3) == pytest.approx(1e-6 * math.sqrt(1e5))
    with pytest.raises(model.ModelError):
        model.rail_noise(freq, [1e-6] * 101, 500.0)


def test_network_from_a_known_fit():
    # (1 + s tz) / ((1 + s t_in)(1 + s a1 + s^2 a2)) with tz = 1 us, t_out = 0.5 us,
    # ro Cc = 2 us gives a1 = 3.5 us and a2 = 0.5 us^2
    t_in, tz, t_out, t_comp = 20e-9, 1e-6, 0.5e-6, 2e-6
    a1, a2 = t_out + tz + t_comp, t_out * tz
    denominator = (t_in + a1, t_in * a1 + a2, t_in * a2)
    net = model.OtaNetwork.from_fit((16.0, 16.0 * tz), denominator, 0.1)
    assert net.tau_in == pytest.approx(t_in, rel=1e-6)
    assert net.tau_out == pytest.approx(t_out, rel=1e-6)
    assert net.ro_over_rc == pytest.approx(2.0, rel=1e-6)
    assert net.swing == pytest.approx(1.6)


def test_network_rejects_a_fit_without_a_network():
    with pytest.raises(model.ModelError):
        model.OtaNetwork.from_fit((16.0, -1e-6), (3e-6, 1e-12, 1e-20), 0.1)
    with pytest.raises(model.ModelError):
        model.OtaNetwork.from_fit((16.0,), (3e-6, 1e-12), 0.1)
