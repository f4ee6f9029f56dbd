"""Dinrex loop model"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

RF_FREQ = 144e6
RF_PERIOD = 1 / RF_FREQ
TARGET_V = 1.0

# Rates as the share of RF cycles that carry a pulse pair
RATES_MHZ = (144, 36, 18)
SHARE = {144: 1.0, 36: 0.25, 18: 0.125}


class ModelError(ValueError):
    pass


@dataclass
class ChargeTable:
    """Net charge into the rail for one RF cycle, against VCON.

    on_pc is a cycle with both halves armed, idle_pc one with neither. Both
    already hold the charge that the latches, comparators, drivers and the
    held-off power stage draw from the rail in that cycle.
    """
    vcon_v: list
    on_pc: list
    reverse_pc: list
    width_ns: list
    full: list
    long: list
    idle_pc: float

    def __post_init__(self):
        n = len(self.vcon_v)
        if n < 4:
            raise ModelError(f"charge table has {n} VCON levels, at least 4 are needed")
        for name in ("on_pc", "reverse_pc", "width_ns", "full", "long"):
            if len(getattr(self, name)) != n:
                raise ModelError(f"charge table column {name} has the wrong length")
        values = [*self.vcon_v, *self.on_pc, *self.reverse_pc, *self.width_ns, self.idle_pc]
        if not all(math.isfinite(v) for v in values):
            raise ModelError("charge table holds a value that is not finite")
        if any(b <= a for a, b in zip(self.vcon_v, self.vcon_v[1:])):
            raise ModelError("charge table VCON levels are not rising")

    def charge(self, vcon):
        """Return the on-cycle charge in C at vcon, held flat outside the table."""
        return 1e-12 * float(np.interp(vcon, self.vcon_v, self.on_pc))

    def slope(self, vcon):
        """Return dQ/dVCON in C/V, from the two table points around vcon."""
        v = self.vcon_v
        i = int(np.clip(np.searchsorted(v, vcon) - 1, 0, len(v) - 2))
        return 1e-12 * (self.on_pc[i + 1] - self.on_pc[i]) / (v[i + 1] - v[i])

    def threshold(self, flags):
        """Return the VCON below which a flag is set, midway between levels."""
        set_levels = [v for v, f in zip(self.vcon_v, flags) if f]
        clear_levels = [v for v, f in zip(self.vcon_v, flags) if not f]
        if not set_levels:
            return self.vcon_v[0] - 1.0
        if not clear_levels:
            return self.vcon_v[-1] + 1.0
        top_set = max(set_levels)
        above = [v for v in clear_levels if v > top_set]
        return 0.5 * (top_set + min(above)) if above else top_set


@dataclass
class Ota:
    """Divider and OTA from the rail to VCON.

    dc_rail_v and dc_vcon_v are the static transfer. The small signal is
    A(s) = (b0 + b1 s + ...) / (1 + a1 s + a2 s^2 + ...), fitted to an .ac run,
    whose measured points (freq_hz, measured) are used directly where given.
    """
    dc_rail_v: list
    dc_vcon_v: list
    numerator: tuple
    denominator: tuple
    freq_hz: tuple = ()
    measured: tuple = ()

    def rail_for(self, vcon):
        """Return the rail at which the static transfer gives vcon."""
        rail = np.asarray(self.dc_rail_v)
        out = np.asarray(self.dc_vcon_v)
        if not out.min() < vcon < out.max():
            raise ModelError(f"VCON {vcon:.3f} V is outside the OTA's static range")
        order = np.argsort(out)
        return float(np.interp(vcon, out[order], rail[order]))

    @property
    def dc_gain(self):
        return self.numerator[0]

    def fitted(self, freq):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        num = sum(b * s ** k for k, b in enumerate(self.numerator))
        den = 1 + sum(a * s ** (k + 1) for k, a in enumerate(self.denominator))
        return num / den

    def response(self, freq):
        """Return A at freq, from the measured points inside their range."""
        freq = np.asarray(freq, dtype=float)
        result = self.fitted(freq)
        if len(self.freq_hz):
            f = np.log(np.asarray(self.freq_hz))
            h = np.asarray(self.measured)
            inside = (freq >= self.freq_hz[0]) & (freq <= self.freq_hz[-1])
            x = np.log(freq[inside])
            magnitude = np.exp(np.interp(x, f, np.log(np.abs(h))))
            phase = np.interp(x, f, np.unwrap(np.angle(h)))
            result[inside] = magnitude * np.exp(1j * phase)
        return result


def fit_ota(freq, response, zeros=1, poles=2, rounds=6):
    """Fit (b0 + ... + bm s^m) / (1 + a1 s + ... + an s^n) to a measured response.

    Multiplying out gives H = N(s) - H (D(s) - 1), which is linear in the
    coefficients, so each round is one least-squares solve over the real and
    imaginary parts. Each round divides the rows by |H D(s)| of the round
    before (Sanathanan and Koerner), so every frequency counts about alike.
    """
    f = np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.shape != h.shape or f.size < 2 * (zeros + poles + 1):
        raise ModelError("OTA response has too few frequency points for the fit")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ModelError("OTA response holds a value that is not finite")

    # Work in s / w0, so the columns stay near unity
    w0 = 2 * math.pi * f.max()
    s = 2j * math.pi * f / w0
    columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
    columns = np.stack(columns, axis=1)
    weight = 1 / np.abs(h)
    for _ in range(rounds):
        rows = columns * weight[:, None]
        rhs = h * weight
        solution, *_ = np.linalg.lstsq(np.concatenate([rows.real, rows.imag]),
                                       np.concatenate([rhs.real, rhs.imag]), rcond=None)
        den = 1 + sum(a * s ** (k + 1) for k, a in enumerate(solution[zeros + 1:]))
        weight = 1 / np.abs(h * den)
    numerator = tuple(float(b / w0 ** k) for k, b in enumerate(solution[:zeros + 1]))
    denominator = tuple(float(a / w0 ** (k + 1)) for k, a in enumerate(solution[zeros + 1:]))
    return numerator, denominator


@dataclass
class Blocks:
    """Block readings at one corner."""
    charge: ChargeTable
    ota: Ota
    rail_cap_f: float
    extra_current_a: float
    comparator_delay_s: float = 0.0
    network: OtaNetwork = None

    def __post_init__(self):
        if not 1e-12 < self.rail_cap_f < 1e-6:
            raise ModelError(f"rail capacitance {self.rail_cap_f!r} F is not plausible")
        if not 0 <= self.extra_current_a < 1e-3:
            raise ModelError(f"control current {self.extra_current_a!r} A is not plausible")


# Steady state

def rail_current(blocks, vcon, rate):
    """Return the mean current into the rail from the pulses at vcon and rate."""
    k = SHARE[rate]
    q = blocks.charge
    return RF_FREQ * (k * q.charge(vcon) + (1 - k) * 1e-12 * q.idle_pc)


def operating_vcon(blocks, load_a, rate):
    """Return the VCON at which the pulses carry the load, or None."""
    need = load_a + blocks.extra_current_a
    grid = np.linspace(blocks.charge.vcon_v[0], blocks.charge.vcon_v[-1], 2001)
    supply = np.array([rail_current(blocks, v, rate) for v in grid])
    crossing = np.nonzero(np.diff(np.sign(supply - need)))[0]
    if crossing.size == 0:
        return None

    # Take the crossing on the falling side, where the loop's sign is right
    for i in crossing[::-1]:
        if supply[i + 1] < supply[i]:
            a, b = supply[i] - need, supply[i + 1] - need
            return float(grid[i] + (grid[i + 1] - grid[i]) * a / (a - b))
    return None


# Small signal

def loop_gain(blocks, load_a, rate, freq):
    """Return the loop gain at freq around the operating point, or None.

    L(s) = A(s) * (-dQ/dVCON) * k * f_rf / (s * C) * exp(-s * Td)

    A(s) is the divider and OTA from the rail to VCON, the pulses turn VCON
    into rail current at k * f_rf pulse pairs a second, the rail cap
    integrates it, and Td is half the interval between pulse pairs (the pulse
    train holds its charge like a sample-and-hold) plus the comparator's delay.
    """
    vcon = operating_vcon(blocks, load_a, rate)
    if vcon is None:
        return None
    k = SHARE[rate]
    gain = -blocks.charge.slope(vcon) * k * RF_FREQ
    delay = 0.5 / (k * RF_FREQ) + blocks.comparator_delay_s
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return blocks.ota.response(freq) * gain / (s * blocks.rail_cap_f) * np.exp(-s * delay)


def phase_margin(freq, gain):
    """Return (phase margin in degrees, crossover in Hz) of a loop gain.

    The crossover is the last fall of |L| through 1. A loop whose gain never
    reaches 1 in the grid raises ModelError.
    """
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above.any() or above[-1]:
        raise ModelError("the loop gain does not cross 1 inside the frequency grid")
    i = int(np.nonzero(above)[0][-1])
    t = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    f_cross = math.exp(math.log(freq[i]) + t * (math.log(freq[i + 1]) - math.log(freq[i])))
    phase = np.unwrap(np.angle(gain))
    phase_cross = phase[i] + t * (phase[i + 1] - phase[i])

    # The phase starts near -90 degrees (the rail's integrator), so it is
    # placed on the branch between -360 and 0 degrees before the margin is read.
    phase_deg = math.degrees(phase_cross)
    phase_deg -= 360 * math.floor((phase_deg + 360) / 360)
    return 180 + phase_deg, f_cross


def least_margin(blocks, loads_a, freq):
    """Return (margin, load, rate, crossover) at the worst operating point."""
    worst = None
    for load in loads_a:
        for rate in RATES_MHZ:
            gain = loop_gain(blocks, load, rate, freq)
            if gain is None:
                continue
            margin, f_cross = phase_margin(freq, gain)
            if worst is None or margin < worst[0]:
                worst = (margin, load, rate, f_cross)
    if worst is None:
        raise ModelError("no rate carries any of the loads")
    return worst


def ripple(blocks, load_a, rate):
    """Return the rail ripple in V: one pulse pair's charge on the rail cap."""
    vcon = operating_vcon(blocks, load_a, rate)
    if vcon is None:
        return None
    return blocks.charge.charge(vcon) / blocks.rail_cap_f


# Large signal, one step a half RF cycle

class Selector:
    """The PFM selector's count, flags and one-hot rate register."""

    def __init__(self, rate=144):
        self.count = 0
        self.seen = True
        self.r144, self.r36, self.r18 = rate == 144, rate == 36, rate == 18

    @property
    def rate(self):
        return 144 if self.r144 else 36 if self.r36 else 18

    def enabled(self):
        c = self.count
        return self.r144 or ((c & 3) == 3 and bool((c & 4) or self.r36))

    def clock(self, full, long):
        """Advance one RF cycle with the flags of the last armed pulse."""
        seen_now = self.seen or long
        if (self.count & 7) == 6:
            down = (self.count >> 3) == 15 and not seen_now
            r144 = (full and self.r36) or (self.r144 and not down)
            r36 = (full and self.r18) or (down and self.r144) or (not full and not down and self.r36)
            r18 = not full and (self.r18 or (down and self.r36))
            self.r144, self.r36, self.r18 = r144, r36, r18
        self.seen = long if self.count == 127 else seen_now
        self.count = (self.count + 1) & 127


@dataclass
class OtaNetwork:
    """The OTA as its transconductor and output network, for large signals.

    In deviations from the operating point, with every term scaled by the
    output resistance ro:

        tau_in  du/dt  = (rail - rail0) - u             input and mirror pole
        i              = swing * tanh(gain * u / swing)  gm * ro * u, limited
        tau_out dvo/dt = i - vo - (ro / Rc) (vo - vc)   VCON node
        tau_z   dvc/dt = vo - vc                        compensation node

    swing is the tail current times ro, where the input pair runs out of
    current.
    """
    gain: float
    tau_in: float
    tau_out: float
    tau_z: float
    ro_over_rc: float
    swing: float

    @classmethod
    def from_fit(cls, numerator, denominator, input_range_v):
        """Return the network of a one-zero, three-pole fit."""
        if len(numerator) != 2 or len(denominator) != 3:
            raise ModelError("the OTA network needs a one-zero, three-pole fit")
        b0, b1 = numerator
        roots = np.roots([*denominator[::-1], 1.0])
        if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
            raise ModelError("the fitted OTA poles are not all real and stable")
        taus = sorted(-1 / roots.real)
        tau_in = taus[0]
        tau_z = b1 / b0
        a1, a2 = taus[1] + taus[2], taus[1] * taus[2]
        tau_out = a2 / tau_z
        tau_comp = a1 - tau_out - tau_z
        if min(tau_z, tau_out, tau_comp) <= 0 or b0 <= 0:
            raise ModelError("the fitted OTA response has no RC network behind it")
        return cls(b0, tau_in, tau_out, tau_z, tau_comp / tau_z, b0 * input_range_v)


def simulate(blocks, load_of_time, stop_s, rate=144):
    """Return (time, rail, vcon, rate) over stop_s, one point a half RF cycle.

    Each armed half adds half its cycle's charge and each idle half half of
    an idle cycle's. VCON and the compensation node stay between the rails.
    """
    q = blocks.charge
    net = blocks.network
    if net is None:
        raise ModelError("the blocks have no OTA network for a transient")
    vcon0 = operating_vcon(blocks, load_of_time(0.0), rate)
    if vcon0 is None:
        raise ModelError(f"rate {rate} MHz cannot carry the starting load")
    rail0 = blocks.ota.rail_for(vcon0)
    dt = RF_PERIOD / 2

    # Step the OTA at a fifth of its shortest time constant or finer
    shortest = min(net.tau_in, net.tau_out / (1 + net.ro_over_rc), net.tau_z)
    substeps = max(4, math.ceil(5 * dt / shortest))
    h = dt / substeps

    rail = rail0
    u = vo = vc = 0.0
    full_threshold = q.threshold(q.full)
    long_threshold = q.threshold(q.long)
    selector = Selector(rate)
    steps = int(round(stop_s / dt))
    times = np.arange(steps) * dt
    rails, vcons, rates = np.empty(steps), np.empty(steps), np.empty(steps)
    full = long = False
    armed = selector.enabled()
    for n in range(steps):
        vcon = vcon0 + vo
        charge = q.charge(vcon) if armed else 1e-12 * q.idle_pc
        load = load_of_time(times[n]) + blocks.extra_current_a
        rail += (0.5 * charge - load * dt) / blocks.rail_cap_f

        # Advance the OTA over the half cycle
        for _ in range(substeps):
            u += h * ((rail - rail0) - u) / net.tau_in
            current = net.swing * math.tanh(net.gain * u / net.swing)
            vo += h * (current - vo - net.ro_over_rc * (vo - vc)) / net.tau_out
            vc += h * (vo - vc) / net.tau_z
            vo = min(max(vo, -vcon0), rail - vcon0)
            vc = min(max(vc, -vcon0), rail - vcon0)
        if armed:
            full, long = vcon < full_threshold, vcon < long_threshold

        # Clock the selector once a whole cycle
        if n % 2 == 1:
            selector.clock(full, long)
            armed = selector.enabled()
        rails[n], vcons[n], rates[n] = rail, vcon, selector.rate
    return times, rails, vcons, rates


def step_deviation(blocks, low_a, high_a, settle_s=6e-6, after_s=6e-6):
    """Return the largest rail deviation in V for a load step up and down.

    Each run starts at the lower load's operating point at 144 MHz, settles
    for settle_s (the selector finds its own rate), steps, and is read for
    after_s against the mean rail just before the step.
    """
    worst = 0.0
    for first, second in ((low_a, high_a), (high_a, low_a)):
        def load(t, first=first, second=second):
            return first if t < settle_s else second

        times, rails, _, _ = simulate(blocks, load, settle_s + after_s)
        before = rails[(times > settle_s - 0.5e-6) & (times < settle_s)].mean()
        after = rails[times >= settle_s]
        worst = max(worst, float(np.abs(after - before).max()))
    return worst


def dc_output(blocks, load_a, stop_s=8e-6, window_s=2e-6):
    """Return (rail mean over the last window_s, final rate) at a fixed load."""
    times, rails, _, rates = simulate(blocks, lambda t: load_a, stop_s)
    last = times >= stop_s - window_s
    return float(rails[last].mean()), int(rates[-1])


def rail_noise(freq, spectrum, f_high, f_low=1e3):
    """Return the rail-referred noise in V rms between f_low and f_high.

    spectrum is the noise at VCON referred back to the rail (V/sqrt(Hz)). Inside
    the loop's bandwidth the rail follows it, so its integral up to the
    crossover estimates the rail's noise. ngspice has no periodic noise
    analysis and its devices are silent in transient, so this is an estimate.
    """
    f = np.asarray(freq, dtype=float)
    v = np.asarray(spectrum, dtype=float)
    band = (f >= f_low) & (f <= f_high)
    if band.sum() < 2:
        raise ModelError("the noise spectrum has fewer than 2 points in the band")
    density = v[band] ** 2
    return math.sqrt(float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f[band]))))
