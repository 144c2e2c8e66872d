"""Behavioural model of the transmit path: stage two-ports, AM-AM laws, DC power, gain over temperature, trim residual."""
from dataclasses import dataclass

import numpy as np
import skrf
from scipy import optimize

F0 = 24.125e9
Z0 = 50.0
ONE_DB = 10 ** 0.1


def dbm(power_watt):
    return 10 * np.log10(np.asarray(power_watt, dtype=float) / 1e-3)


def watt(power_dbm):
    return 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10)


# two-port relations, reference Z0 at both ports

def reflection(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def impedance(gamma, z0=Z0):
    return z0 * (1 + gamma) / (1 - gamma)


def input_reflection(s, gamma_load):
    return s[0, 0] + s[0, 1] * s[1, 0] * gamma_load / (1 - s[1, 1] * gamma_load)


def output_reflection(s, gamma_source):
    return s[1, 1] + s[0, 1] * s[1, 0] * gamma_source / (1 - s[0, 0] * gamma_source)


def transducer_gain(s, gamma_source, gamma_load):
    """Power into the load over the power available from the source."""
    loop = (1 - s[0, 0] * gamma_source) * (1 - s[1, 1] * gamma_load) - s[0, 1] * s[1, 0] * gamma_source * gamma_load
    return float(abs(s[1, 0]) ** 2 * (1 - abs(gamma_source) ** 2) * (1 - abs(gamma_load) ** 2) / abs(loop) ** 2)


def mismatch_factor(z_source, z_load):
    """Share of the source's available power that the load takes."""
    return float(4 * z_source.real * z_load.real / abs(z_source + z_load) ** 2)


# AM-AM law

@dataclass
class Rapp:
    """Rapp's law in power: Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p)."""
    gain: float
    psat_w: float
    smoothness: float

    def pout(self, pin_w):
        linear = self.gain * np.asarray(pin_w, dtype=float)
        return linear / (1 + (linear / self.psat_w) ** self.smoothness) ** (1 / self.smoothness)

    def op1db_w(self):
        """Output power where the gain is 1 dB down, in closed form."""
        x = (ONE_DB ** self.smoothness - 1) ** (1 / self.smoothness)
        return x * self.psat_w / ONE_DB


def fit_rapp(pin_dbm, pout_dbm, gain_steps=2, most_compression_db=4.0):
    """Rapp's law through a drive sweep.

    The small-signal gain is the mean of the lowest steps, and Psat and p are fitted in dB to the steps
    up to most_compression_db of compression, since deep saturation is not what the 1 dB point needs.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.size != pout_dbm.size or pin_dbm.size < gain_steps + 3:
        raise ValueError(f"a drive sweep needs at least {gain_steps + 3} steps, each with an input and an output")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(pout_dbm))) or np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("a drive sweep must rise in input power, with finite values")
    gain_db = pout_dbm - pin_dbm
    small_signal = float(np.mean(gain_db[:gain_steps]))
    compression = small_signal - gain_db
    if compression.max() < 1.0:
        raise ValueError(f"the sweep compresses only {compression.max():.2f} dB, short of its 1 dB point")
    used = compression <= most_compression_db
    used[: np.flatnonzero(compression > most_compression_db)[0] if (~used).any() else used.size] = True
    gain = 10 ** (small_signal / 10)
    pin_w, pout_w = watt(pin_dbm[used]), pout_dbm[used]

    def misfit(parameters):
        law = Rapp(gain, 10 ** parameters[0], parameters[1])
        return dbm(law.pout(pin_w)) - pout_w

    start = [np.log10(watt(pout_dbm.max())), 2.0]
    result = optimize.least_squares(misfit, start, bounds=([-6, 0.3], [1, 20]))
    if not result.success:
        raise ValueError(f"Rapp fit failed: {result.message}")
    law = Rapp(gain, float(10 ** result.x[0]), float(result.x[1]))
    return law, float(np.max(np.abs(result.fun)))


def with_input_compression_kept(law, gain_ratio):
    """The law of the same stage at another gain, compressing at the same available input power."""
    if not (np.isfinite(gain_ratio) and gain_ratio > 0):
        raise ValueError(f"a law cannot take a gain ratio of {gain_ratio}")
    return Rapp(law.gain * gain_ratio, law.psat_w * gain_ratio, law.smoothness)


# stages and the path

@dataclass
class Stage:
    """One stage: its small-signal two-port and the compression of its own drive sweep."""
    name: str
    network: skrf.Network
    law: Rapp = None

    def s_at(self, frequency=F0):
        return s_at(self.network, frequency)


def s_at(network, frequency=F0):
    """S-matrix at one frequency, interpolated linearly in real and imaginary parts."""
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise ValueError(f"{frequency / 1e9:.3f} GHz lies outside the network's {f[0] / 1e9:.3f} to {f[-1] / 1e9:.3f} GHz")
    s = network.s
    return np.array([[np.interp(frequency, f, s[:, i, j].real) + 1j * np.interp(frequency, f, s[:, i, j].imag)
                      for j in range(2)] for i in range(2)])


@dataclass
class Interface:
    """What the driver stage sees at the split and what the output stage sees back."""
    z_out_driver: complex
    z_in_output: complex
    driver_gain: float
    output_gain: float
    mismatch: float


def interface(driver, output, frequency=F0):
    s1, s2 = driver.s_at(frequency), output.s_at(frequency)
    gamma_out = output_reflection(s1, 0)
    gamma_in = input_reflection(s2, 0)
    return Interface(z_out_driver=complex(impedance(gamma_out)), z_in_output=complex(impedance(gamma_in)),
                     driver_gain=transducer_gain(s1, 0, gamma_in), output_gain=transducer_gain(s2, gamma_out, 0),
                     mismatch=mismatch_factor(impedance(gamma_out), impedance(gamma_in)))


def path_network(driver, output):
    return driver.network ** output.network


def small_signal_gain_db(driver, output, frequency=F0):
    return float(20 * np.log10(abs(s_at(path_network(driver, output), frequency)[1, 0])))


@dataclass
class Path:
    """The driver stage delivers into the output stage's input, which takes its share of the power available
    from the driver's output impedance. Each stage compresses by its own law, with its small-signal gain
    from the two-ports, so the small-signal gain of the model is that of the cascaded networks."""
    driver: Stage
    output: Stage
    # The output stage's swing is current-limited, so its Psat follows the square of its quiescent
    # current, here as a ratio to the current of its drive sweep.
    output_current_ratio: float = 1.0

    def laws(self, frequency=F0):
        link = interface(self.driver, self.output, frequency)
        first = Rapp(link.driver_gain, self.driver.law.psat_w, self.driver.law.smoothness)
        second = Rapp(link.output_gain, self.output.law.psat_w * self.output_current_ratio**2, self.output.law.smoothness)
        return first, second, link

    def pout_w(self, pin_w, frequency=F0):
        first, second, link = self.laws(frequency)
        return second.pout(first.pout(pin_w) / link.mismatch)

    def gain_db(self, frequency=F0):
        first, second, link = self.laws(frequency)
        return float(10 * np.log10(first.gain * second.gain / link.mismatch))

    def p1db(self, frequency=F0):
        """Input and output power at 1 dB compression, in dBm, by bisection on the input."""
        gain = self.gain_db(frequency)

        def compression(pin_dbm):
            return gain - (dbm(self.pout_w(watt(pin_dbm), frequency)) - pin_dbm) - 1.0

        low, high = -80.0, 40.0
        if compression(low) > 0 or compression(high) < 0:
            raise ValueError("the path does not reach 1 dB compression between -80 and 40 dBm")
        pin = optimize.brentq(compression, low, high, xtol=1e-6)
        return float(pin), float(dbm(self.pout_w(watt(pin), frequency)))

    def output_drive_dbm(self, pin_dbm, frequency=F0):
        """Power available to the output stage from the driver, for an available input power."""
        first, _, link = self.laws(frequency)
        return float(dbm(first.pout(watt(pin_dbm)) / link.mismatch))

    def pae_at_p1db(self, driver_feed, output_feed, frequency=F0):
        """Power-added efficiency in percent at the output 1 dB point, and the DC power there in W.

        Each stage draws the DC power of its own drive sweep at the power available at its input, the
        driver from the generator and the output stage from the driver.
        """
        pin_dbm, pout_dbm = self.p1db(frequency)
        pdc = driver_feed.at(pin_dbm) + output_feed.at(self.output_drive_dbm(pin_dbm, frequency))
        return float(100 * (watt(pout_dbm) - watt(pin_dbm)) / pdc), pdc


# DC power of a stage under drive

@dataclass
class Feed:
    """DC power drawn for one stage against the power available at its input, step by step from its sweep."""
    levels_dbm: np.ndarray
    power_w: np.ndarray

    def __post_init__(self):
        self.levels_dbm = np.asarray(self.levels_dbm, dtype=float)
        self.power_w = np.asarray(self.power_w, dtype=float)
        if self.levels_dbm.shape != self.power_w.shape or self.levels_dbm.ndim != 1 or self.levels_dbm.size < 2:
            raise ValueError("a feed needs at least two steps, each with a level and a DC power")
        if not (np.all(np.isfinite(self.levels_dbm)) and np.all(np.isfinite(self.power_w))):
            raise ValueError("a feed's levels and DC powers must be finite")
        if np.any(np.diff(self.levels_dbm) <= 0) or np.any(self.power_w <= 0):
            raise ValueError("a feed's levels must rise and its DC power must be positive")

    def scaled(self, power_ratio):
        """The feed of the same stage at another quiescent current, its DC power scaled at every level."""
        if not (np.isfinite(power_ratio) and power_ratio > 0):
            raise ValueError(f"a feed cannot be scaled by {power_ratio}")
        return Feed(self.levels_dbm, self.power_w * power_ratio)

    def at(self, level_dbm):
        if not self.levels_dbm[0] <= level_dbm <= self.levels_dbm[-1]:
            raise ValueError(f"{level_dbm:.2f} dBm lies outside the sweep's {self.levels_dbm[0]:.2f} to "
                             f"{self.levels_dbm[-1]:.2f} dBm")
        return float(np.interp(level_dbm, self.levels_dbm, self.power_w))


# gain over temperature after one calibration

def _gains_over_temperature(temperatures, gains_db, calibration_temperature, low, high):
    temperatures = np.asarray(temperatures, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != gains_db.shape:
        raise ValueError("every temperature needs exactly one gain")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(gains_db))):
        raise ValueError("the temperatures and gains must be finite")
    if temperatures.min() > low or temperatures.max() < high:
        raise ValueError(f"the gains cover {temperatures.min():.0f} to {temperatures.max():.0f} C, not {low:.0f} to {high:.0f} C")
    match = np.flatnonzero(np.isclose(temperatures, calibration_temperature))
    if match.size != 1:
        raise ValueError(f"the gains need exactly one point at {calibration_temperature} C")
    return gains_db, gains_db[match[0]]


def gain_drift_db(temperatures, gains_db, calibration_temperature=27.0, low=-40.0, high=105.0):
    """Range of the gain over temperature, largest less smallest, with the calibration point among them."""
    gains_db, _ = _gains_over_temperature(temperatures, gains_db, calibration_temperature, low, high)
    return float(gains_db.max() - gains_db.min())


def gain_change_db(temperatures, gains_db, calibration_temperature=27.0, low=-40.0, high=105.0):
    """Largest change of gain from its value at the calibration temperature, either way."""
    gains_db, reference = _gains_over_temperature(temperatures, gains_db, calibration_temperature, low, high)
    return float(np.max(np.abs(gains_db - reference)))


# calibration residual

def calibration_residual(step_pct, offset_steps=0.5, ratio_sigma_pct=0.0, comparator_pct=0.0, sigmas=3.0):
    """Range of the output-stage current error after the trim, in percent of target.

    The search ends on the last code whose replica current is not above the target, so truncation leaves
    the current up to one step low, and the offset current added while comparing moves that window up by
    offset_steps. The replica ratio spread (one sigma) and the comparator threshold (already a bound)
    widen it on both sides.
    """
    if step_pct <= 0 or not 0 <= offset_steps <= 1:
        raise ValueError("the step must be positive and the offset between 0 and 1 step")
    spread = sigmas * ratio_sigma_pct + comparator_pct
    return float(-(1 - offset_steps) * step_pct - spread), float(offset_steps * step_pct + spread)


def with_gain_change(stage, gain_db):
    """The stage with its forward transmission scaled, for a quiescent current off its trimmed value."""
    s = stage.network.s.copy()
    s[:, 1, 0] *= 10 ** (gain_db / 20)
    network = skrf.Network(frequency=stage.network.frequency, s=s, z0=stage.network.z0)
    return Stage(stage.name, network, stage.law)
