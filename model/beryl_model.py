"""Behavioural model of the BerylTap path from a selected input to the pad.

    out(t) = vin + e(vin) - (Rs + Ron(vin)) * Ileak(vin) + lag + n(t)

e(v) is the OTA follower's static error (gain error, offset and the offset that moves with
common mode). Rs + Ron is the path's resistance seen from the OTA's input (the source and the
selected switch) and Ileak the current that the mux draws through it. The lag is first order
with time constant tau, and n(t) has the density S(f) = Sw * (1 + fc / f) + 4 k T Ron.
ngspice's devices are silent in transient, so n(t) is an estimate from .noise.
"""
import json
from dataclasses import asdict, dataclass

import numpy as np
from scipy import constants, optimize, signal
from scipy.interpolate import PchipInterpolator

BAND = (10.0, 1e6)  # Hz, the noise row's band
MIN_LEVELS = 9
SPAN = (0.15, 1.6)  # V, the range the INL is judged over


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    temp: float          # C
    rs: float            # ohm, the source in front of the switch
    levels: list         # V
    error: list          # V, e(v) = out - vin of the follower at each level
    rpath: list          # ohm, Rs + Ron seen from the OTA's input
    leak: list           # A, drawn from the source through the switch
    tau: float           # s, lag of the follower in a ramp
    white: float         # V^2/Hz, the OTA's input-referred white density
    flicker_corner: float  # Hz

    def check(self):
        levels = np.asarray(self.levels, float)
        if len(levels) < MIN_LEVELS:
            raise ModelError(f"{len(levels)} levels, at least {MIN_LEVELS} needed")
        if np.any(np.diff(levels) <= 0):
            raise ModelError("levels must rise")
        if levels[0] > SPAN[0] or levels[-1] < SPAN[1]:
            raise ModelError(f"levels span {levels[0]} to {levels[-1]} V, short of {SPAN}")
        for name in ("error", "rpath", "leak"):
            values = np.asarray(getattr(self, name), float)
            if values.shape != levels.shape or not np.all(np.isfinite(values)):
                raise ModelError(f"{name}: {values.size} finite values needed, one a level")
        if np.any(np.asarray(self.rpath) <= 0):
            raise ModelError("path resistance must be positive")
        for name in ("rs", "tau", "white", "flicker_corner"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} = {value}: must be finite and not negative")
        return self

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
        try:
            return cls(**json.loads(path.read_text())).check()
        except (json.JSONDecodeError, TypeError) as err:
            raise ModelError(f"{path}: unreadable parameters ({err})") from err


class BerylModel:
    def __init__(self, parameters):
        self.p = parameters.check()
        levels = np.asarray(self.p.levels)
        self.error = PchipInterpolator(levels, self.p.error, extrapolate=False)
        self.rpath = PchipInterpolator(levels, self.p.rpath, extrapolate=False)
        self.leak = PchipInterpolator(levels, self.p.leak, extrapolate=False)

    @property
    def range(self):
        """Inputs the model covers, V: the follower's lowest and highest operating points."""
        return self.p.levels[0], self.p.levels[-1]

    def static(self, vin):
        vin = np.asarray(vin, float)
        low, high = self.range
        if np.any(vin < low - 1e-9) or np.any(vin > high + 1e-9):
            raise ModelError(f"input {vin.min():.3f} to {vin.max():.3f} V is outside the "
                             f"model's range, {low:.3f} to {high:.3f} V at {self.p.corner}: "
                             "e(v) is known only between the follower's operating points")
        vin = np.clip(vin, self.p.levels[0], self.p.levels[-1])
        return vin + self.error(vin) - self.rpath(vin) * self.leak(vin)

    def ron(self, vin):
        """The switch's share of the path; a path shunted below Rs leaves it at 0."""
        return np.maximum(self.rpath(vin) - self.p.rs, 0.0)

    def switch_density(self, vin=0.9):
        """4 k T Ron of the selected switch, V^2/Hz."""
        return 4 * constants.k * (self.p.temp + constants.zero_Celsius) * float(self.ron(vin))

    def density(self, f, vin=0.9):
        """Input-referred noise density, V^2/Hz; the source resistor is excluded."""
        f = np.asarray(f, float)
        return self.p.white * (1 + self.p.flicker_corner / f) + self.switch_density(vin)

    def noise_rms(self, band=BAND, vin=0.9):
        """sqrt of the density's integral: Sw ((fh - fl) + fc ln(fh / fl)) + 4 k T Ron (fh - fl)."""
        low, high = band
        white = (self.p.white + self.switch_density(vin)) * (high - low)
        flicker = self.p.white * self.p.flicker_corner * np.log(high / low)
        return float(np.sqrt(white + flicker))

    def respond(self, time, vin, noise=None):
        """out(t) for an input record; the lag starts from rest at the first sample."""
        time = np.asarray(time, float)
        if np.any(np.diff(time) <= 0):
            raise ModelError("time must rise")
        out = first_order(time, self.static(vin), self.p.tau)
        return out if noise is None else out + noise

    def noise(self, count, rate, rng):
        """Seeded noise samples of the model's density, band-limited to the noise row's band."""
        freqs = np.fft.rfftfreq(count, 1 / rate)
        inside = (freqs >= BAND[0]) & (freqs <= BAND[1])
        shape = np.zeros_like(freqs)
        shape[inside] = np.sqrt(self.density(freqs[inside]) * rate * count / 2)
        spectrum = shape * (rng.standard_normal(freqs.size) + 1j * rng.standard_normal(freqs.size))
        return np.fft.irfft(spectrum, count) / np.sqrt(2)


def first_order(time, target, tau):
    """target(t) through a first-order lag from rest; a simulator's uneven time steps are
    resampled on an even grid of tau / 10."""
    time, target = np.asarray(time, float), np.asarray(target, float)
    if tau <= 0:
        return target
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise ModelError("time must rise")
    even = np.allclose(steps, steps[0], rtol=1e-6)
    grid = time if even else np.arange(time[0], time[-1] + tau / 20, min(tau / 10, np.median(steps)))
    drive = np.interp(grid, time, target)
    _, out, _ = signal.lsim(signal.lti([1.0], [tau, 1.0]), drive - drive[0], grid)
    out = np.atleast_1d(out) + drive[0]
    return out if even else np.interp(time, grid, out)


def fit_line(vin, vout):
    """Gain, offset and INL (largest residual) of vout against vin over the range."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.size < 2 or np.ptp(vin) <= 0:
        raise ModelError("input does not move")
    gain, offset = np.polyfit(vin, vout, 1)
    return float(gain), float(offset), float(np.max(np.abs(vout - (gain * vin + offset))))


def fit_noise(freqs, density):
    """Sw and fc of Sw * (1 + fc / f) fitted to a .noise density (V^2/Hz), on a log scale."""
    freqs, density = np.asarray(freqs, float), np.asarray(density, float)
    if freqs.size < 4 or np.any(freqs <= 0) or np.any(density <= 0):
        raise ModelError("noise density needs four or more positive points")

    def log_model(f, log_white, log_corner):
        return log_white + np.log10(1 + 10 ** log_corner / f)

    start = (np.log10(density[-1]), np.log10(freqs[len(freqs) // 2]))
    (log_white, log_corner), _ = optimize.curve_fit(log_model, freqs, np.log10(density), p0=start)
    return float(10 ** log_white), float(10 ** log_corner)


def fit_tau(time, vin, vout, static, settle=1e-6):
    """First-order time constant that best maps static(vin) onto vout after settle."""
    time, vin, vout = (np.asarray(x, float) for x in (time, vin, vout))
    target = static(vin)
    keep = time >= time[0] + settle
    if keep.sum() < 20:
        raise ModelError("ramp too short to fit a lag")

    def misfit(tau):
        return float(np.sum((first_order(time, target, tau) - vout)[keep] ** 2))

    result = optimize.minimize_scalar(misfit, bounds=(1e-9, 1e-6), method="bounded",
                                      options={"xatol": 1e-11})
    if not result.success:
        raise ModelError("lag fit did not converge")
    return float(result.x)
