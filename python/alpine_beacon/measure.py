"""Measurements shared by the benches' post scripts."""

import re

import numpy as np
import skrf

SAMPLES_PER_PERIOD = 512
# A point within this fraction above a band's top counts as on it: ngspice steps a decade sweep by
# repeated products, so a deck that wants a point on the top ends its sweep a few parts in 10^7 above
# it. A sweep must still reach the band's ends to within 1e-9.
GRID = 1e-6


# unit helpers

def dbm(power_watt):
    return 10.0 * np.log10(np.asarray(power_watt, dtype=float) / 1e-3)


def watt(power_dbm):
    return 1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0)


def db10(ratio):
    return 10.0 * np.log10(np.asarray(ratio, dtype=float))


def db20(magnitude):
    return 20.0 * np.log10(np.abs(magnitude))


# input checks

def _vector(name, values, complex_values=False):
    array = np.asarray(values, dtype=complex if complex_values else float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"arrays differ in length: {lengths}")


def _strictly_increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


# transient window

def _window(time, value, frequency, periods):
    time = _vector("time", time)
    value = _vector("value", value)
    _same_length(time=time, value=value)
    if time.size < 2:
        raise ValueError("record needs at least two points")
    _strictly_increasing("time", time)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive whole number")

    span = periods / frequency
    start = time[-1] - span
    # Allow a rounding error of the simulator's stop time, not a missing period.
    if start < time[0] - 1e-9 * span:
        raise ValueError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods"
        )
    return time, value, max(start, time[0]), span


def _uniform(time, value, start, span, periods):
    count = int(SAMPLES_PER_PERIOD * periods)
    grid = start + np.arange(count) * (span / count)
    return grid, np.interp(grid, time, value)


def fundamental_amplitude(time, voltage, frequency, periods):
    """Peak amplitude of the tone at frequency, from the last whole periods."""
    time, voltage, start, span = _window(time, voltage, frequency, periods)
    grid, samples = _uniform(time, voltage, start, span, periods)
    phasor = 2.0 / samples.size * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(phasor))


def fundamental_power_dbm(time, voltage, frequency, resistance, periods):
    """Power of the tone at frequency into resistance, from the last whole periods."""
    if not (np.isfinite(resistance) and resistance > 0):
        raise ValueError("resistance must be positive")
    amplitude = fundamental_amplitude(time, voltage, frequency, periods)
    return float(dbm(amplitude**2 / (2.0 * resistance)))


def average_over_periods(time, value, frequency, periods):
    """Mean of value over the last whole periods (DC current under drive)."""
    time, value, start, span = _window(time, value, frequency, periods)

    inside = time > start
    edges = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside]))
    return float(np.trapezoid(samples, edges) / span)


# power sweep

def compression_point(input_dbm, output_dbm, compression_db=1.0):
    """Input and output power where the gain first drops compression_db below its small-signal value."""
    pin = _vector("input_dbm", input_dbm)
    pout = _vector("output_dbm", output_dbm)
    _same_length(input_dbm=pin, output_dbm=pout)
    if pin.size < 3:
        raise ValueError("power sweep needs at least three points")
    _strictly_increasing("input_dbm", pin)
    if not compression_db > 0:
        raise ValueError("compression_db must be positive")

    gain = pout - pin
    target = 0.5 * (gain[0] + gain[1]) - compression_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise ValueError(f"sweep never compresses by {compression_db} dB")
    index = below[0]
    if index < 2:
        raise ValueError("gain already compressed at the smallest inputs")

    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    pin_compressed = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(pin_compressed), float(pin_compressed + target)


def compression_against(input_dbm, output_dbm, small_signal_db, compression_db=1.0):
    """Input and output power where the gain first drops compression_db below a given small-signal gain.

    The sweep needs no linear steps of its own, but its first step must lie short of the point, so that
    the point is bracketed by two steps.
    """
    pin = _vector("input_dbm", input_dbm)
    pout = _vector("output_dbm", output_dbm)
    _same_length(input_dbm=pin, output_dbm=pout)
    if pin.size < 2:
        raise ValueError("power sweep needs at least two points")
    _strictly_increasing("input_dbm", pin)
    if not (np.isfinite(small_signal_db) and compression_db > 0):
        raise ValueError(f"small-signal gain {small_signal_db} or compression {compression_db} dB is not usable")

    gain = pout - pin
    target = small_signal_db - compression_db
    if gain[0] <= target:
        raise ValueError(f"the first step at {pin[0]:.2f} dBm is already {small_signal_db - gain[0]:.2f} dB compressed")
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise ValueError(f"sweep compresses only {small_signal_db - gain.min():.2f} dB, short of {compression_db} dB")
    index = below[0]

    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    pin_compressed = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(pin_compressed), float(pin_compressed + target)


# two-port stability

def _two_port(s11, s12, s21, s22):
    s = np.moveaxis(np.array([[s11, s12], [s21, s22]], dtype=complex), -1, 0)
    return skrf.Network(s=s, z0=50)


def rollett(s11, s12, s21, s22):
    """Rollett factor K and |Delta| of a two-port, point by point."""
    s11 = _vector("s11", s11, complex_values=True)
    s12 = _vector("s12", s12, complex_values=True)
    s21 = _vector("s21", s21, complex_values=True)
    s22 = _vector("s22", s22, complex_values=True)
    _same_length(s11=s11, s12=s12, s21=s21, s22=s22)

    # A unilateral point has no loop to oscillate, and scikit-rf already returns an infinite K there.
    network = _two_port(s11, s12, s21, s22)
    return network.stability, np.abs(np.linalg.det(network.s))


def worst_stability(freq, s11, s12, s21, s22, f_low=0.1e9, f_high=60e9):
    """Least K and largest |Delta| from f_low to f_high, both ends included."""
    freq = _vector("freq", freq)
    k, delta = rollett(s11, s12, s21, s22)
    _same_length(freq=freq, k=k)

    band = (freq >= f_low * (1 - GRID)) & (freq <= f_high * (1 + GRID))
    if not np.any(band):
        raise ValueError(f"no frequency point between {f_low:.4g} and {f_high:.4g} Hz")
    return float(np.min(k[band])), float(np.max(delta[band]))


# gain peak

def gain_peak(freq, s21, f_low=0.1e9, f_high=60e9):
    """Frequency and level in dB of the highest |S21| from f_low to f_high.

    Away from the band edges the peak is refined by a parabola in log frequency through the highest
    point and its two neighbours.
    """
    freq = _vector("freq", freq)
    s21 = _vector("s21", s21, complex_values=True)
    _same_length(freq=freq, s21=s21)
    _strictly_increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")

    band = (freq >= f_low * (1 - GRID)) & (freq <= f_high * (1 + GRID))
    if band.sum() < 3:
        raise ValueError(f"fewer than three points between {f_low:.4g} and {f_high:.4g} Hz")
    x = np.log10(freq[band])
    level = db20(s21[band])
    top = int(np.argmax(level))
    if top in (0, x.size - 1):
        return float(freq[band][top]), float(level[top])

    a, b, c = np.polyfit(x[top - 1:top + 2], level[top - 1:top + 2], 2)
    if a >= 0:
        return float(freq[band][top]), float(level[top])
    vertex = -b / (2 * a)
    return float(10**vertex), float(np.polyval((a, b, c), vertex))


# cascode base and its bypass

def lifted_branch(freq, z11, z12, z21, z22):
    """Impedance into a series resistor and all behind its second node, with the resistor lifted off
    its first node: (impedance, resistance).

    zij is the voltage at node i for 1 A of AC into node j, so the four form the impedance matrix of the
    resistor's two nodes in the running circuit. The resistor is taken as a pure series element, whose
    value is read from the transfer admittance at the lowest frequency, where nothing else couples the
    two nodes. The rest of the circuit keeps both nodes, the first one with the resistor taken off it.
    """
    freq = _vector("freq", freq)
    z = np.array([_vector(name, value, complex_values=True)
                  for name, value in (("z11", z11), ("z12", z12), ("z21", z21), ("z22", z22))])
    _same_length(freq=freq, z11=z[0], z12=z[1], z21=z[2], z22=z[3])
    _strictly_increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")

    matrix = np.moveaxis(z.reshape(2, 2, -1), -1, 0)
    if np.any(np.abs(np.linalg.det(matrix)) == 0):
        raise ValueError("the impedance matrix is singular")
    admittance = np.linalg.inv(matrix)

    # A resistor couples its nodes by -1/R; a reading far from real means something else couples them.
    coupling = -1 / admittance[0, 0, 1]
    if not (coupling.real > 0 and abs(coupling.imag) < 0.01 * coupling.real):
        raise ValueError(f"the transfer impedance at the lowest frequency, {coupling:.4g} Ohm, is no resistor")
    resistance = float(coupling.real)

    rest = admittance - np.array([[1, -1], [-1, 1]]) / resistance
    if np.any(np.abs(np.linalg.det(rest)) == 0):
        raise ValueError("the circuit without the resistor leaves its second node floating")
    return resistance + np.linalg.inv(rest)[:, 1, 1], resistance


def bypass_turn(freq, z_bypass, inductance, f_read=1e9, f_high=60e9, tolerance=0.1):
    """Frequency where the measured bypass turns inductive, held against the turn of its capacitance
    (read at f_read) with the known series inductance: Hz, or None where it stays capacitive.

    A bypass that turns more than tolerance away from 1/(2 pi sqrt(L C)), or opens no window where
    that lies well under f_high, or opens one where it lies well above, is refused, so that a wrong
    probe or lead current cannot leave the window empty or misplaced.
    """
    freq = _vector("freq", freq)
    z_bypass = _vector("z_bypass", z_bypass, complex_values=True)
    _same_length(freq=freq, z_bypass=z_bypass)
    _strictly_increasing("freq", freq)
    if not (np.isfinite(inductance) and inductance >= 0):
        raise ValueError("inductance must be zero or positive")
    if freq[0] > f_read * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {f_read:.4g} to {f_high:.4g} Hz")

    reactance = np.interp(f_read, freq, z_bypass.imag)
    if reactance >= 0:
        raise ValueError(f"the bypass reads {reactance:.4g} Ohm of reactance at {f_read:.4g} Hz, not a capacitor")
    capacitance = -1 / (2 * np.pi * f_read * reactance)
    expected = np.inf if inductance == 0 else 1 / (2 * np.pi * np.sqrt(inductance * capacitance))

    band = freq <= f_high * (1 + GRID)
    inside, x = freq[band], z_bypass.imag[band]
    rising = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    measured = float(_at(inside, x[rising[0]] / (x[rising[0]] - x[rising[0] + 1]), rising[0])) if rising.size else None

    if measured is None:
        if expected < f_high * (1 - tolerance):
            raise ValueError(f"the bypass stays capacitive to {f_high:.4g} Hz but should turn near {expected:.4g} Hz")
    elif expected > f_high * (1 + tolerance):
        raise ValueError(f"the bypass turns at {measured:.4g} Hz but should stay capacitive to {f_high:.4g} Hz")
    elif abs(measured / expected - 1) > tolerance:
        raise ValueError(f"the bypass turns at {measured:.4g} Hz, not near {expected:.4g} Hz")
    return measured


def base_resistance_window(freq, z_base, z_bypass, f_low=0.1e9, f_high=60e9):
    """Least real part of z_base where the bypass z_bypass is inductive, f_low to f_high: (Ohm, Hz).

    Each edge of the window, where the bypass reactance passes zero, is read by linear interpolation.
    Where the bypass stays capacitive up to f_high, the real part at f_high stands in.
    """
    freq = _vector("freq", freq)
    z_base = _vector("z_base", z_base, complex_values=True)
    z_bypass = _vector("z_bypass", z_bypass, complex_values=True)
    _same_length(freq=freq, z_base=z_base, z_bypass=z_bypass)
    _strictly_increasing("freq", freq)
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")

    band = (freq >= f_low * (1 - GRID)) & (freq <= f_high * (1 + GRID))
    inside, resistance, reactance = freq[band], z_base.real[band], z_bypass.imag[band]
    inductive = reactance > 0
    candidates = [(float(r), float(f)) for r, f in zip(resistance[inductive], inside[inductive])]
    for i in np.flatnonzero(inductive[:-1] != inductive[1:]):
        share = reactance[i] / (reactance[i] - reactance[i + 1])
        candidates.append((float(_at(resistance, share, i)), float(_at(inside, share, i))))
    if candidates:
        return min(candidates)
    return float(np.interp(f_high, freq, z_base.real)), float(f_high)


def least_resistance(freq, z, f_low=0.1e9, f_high=60e9):
    """Least real part of an impedance from f_low to f_high, and the frequency where it lies."""
    freq = _vector("freq", freq)
    z = _vector("z", z, complex_values=True)
    _same_length(freq=freq, z=z)
    _strictly_increasing("freq", freq)
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")
    band = (freq >= f_low * (1 - GRID)) & (freq <= f_high * (1 + GRID))
    index = int(np.argmin(np.where(band, z.real, np.inf)))
    return float(z.real[index]), float(freq[index])


# stability of an inner node

def node_sides(v_node, i_back, i_injected=1.0):
    """Impedances on both sides of a node fed by an AC current source.

    v_node is the node voltage and i_back the current from the node into one side (the branch that
    the bench can see). Returns the impedance of that side and of everything else on the node.
    """
    v_node = _vector("v_node", v_node, complex_values=True)
    i_back = _vector("i_back", i_back, complex_values=True)
    _same_length(v_node=v_node, i_back=i_back)
    i_rest = i_injected - i_back
    if np.any(i_back == 0) or np.any(i_rest == 0):
        raise ValueError("one side of the node carries no current")
    return v_node / i_back, v_node / i_rest


def _rising_zeros(freq, value):
    """Points where value.imag rises through zero, linearly interpolated: fraction, index."""
    imag = value.imag
    rising = np.flatnonzero((imag[:-1] < 0) & (imag[1:] >= 0))
    share = -imag[rising] / (imag[rising + 1] - imag[rising])
    return share, rising


def _at(array, share, index):
    return array[index] + share * (array[index + 1] - array[index])


def node_resonances(freq, z_left, z_right, f_low=0.1e9, f_high=60e9):
    """Resonances of a node between two sides: (loop resistance in Ohm, frequency, form) for each."""
    freq = _vector("freq", freq)
    z_left = _vector("z_left", z_left, complex_values=True)
    z_right = _vector("z_right", z_right, complex_values=True)
    _same_length(freq=freq, z_left=z_left, z_right=z_right)
    _strictly_increasing("freq", freq)
    if np.any(z_left == 0) or np.any(z_right == 0):
        raise ValueError("a side of the node is a short")

    band = (freq >= f_low * (1 - GRID)) & (freq <= f_high * (1 + GRID))
    if band.sum() < 2:
        raise ValueError(f"fewer than two points between {f_low:.4g} and {f_high:.4g} Hz")
    freq, z_left, z_right = freq[band], z_left[band], z_right[band]

    # A mode of the node grows where the Nyquist plot of the loop passes the origin clockwise: the
    # loop reactance rises through zero (series resonance) while the loop resistance is negative, or
    # the node susceptance rises through zero (parallel resonance) while its conductance is negative.
    # A parallel resonance is read in Ohm as G |Z_left| |Z_right|, which keeps the sign of G.
    found = []
    loop = z_left + z_right
    share, index = _rising_zeros(freq, loop)
    for k, i in zip(share, index):
        found.append((float(_at(loop.real, k, i)), float(_at(freq, k, i)), "series"))

    node = 1 / z_left + 1 / z_right
    share, index = _rising_zeros(freq, node)
    for k, i in zip(share, index):
        scale = _at(np.abs(z_left), k, i) * _at(np.abs(z_right), k, i)
        found.append((float(_at(node.real, k, i) * scale), float(_at(freq, k, i)), "shunt"))

    # With no resonance in the band, the least loop resistance stands in, which can only be harsher.
    if not found:
        worst = int(np.argmin(loop.real))
        found.append((float(loop.real[worst]), float(freq[worst]), "band"))
    return found


def node_loop_margin(freq, z_left, z_right, f_low=0.1e9, f_high=60e9):
    """Least loop resistance over the node's resonances: (Ohm, frequency, form). Below zero a mode grows."""
    return min(node_resonances(freq, z_left, z_right, f_low, f_high), key=lambda found: found[0])


# ngspice output files

def parse_wrdata(path, names, complex_values=False):
    """Read an ngspice wrdata file into its scale and a dict of vectors.

    Every vector takes a scale column and a value column, or a real and an
    imaginary column when complex_values is set.
    """
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width * len(names):
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns, expected {width * len(names)}"
                )
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    scale = table[:, 0]
    if np.any(table[:, ::width] != scale[:, None]):
        raise ValueError(f"{path}: scale columns disagree")

    vectors = {}
    for position, name in enumerate(names):
        column = width * position + 1
        if complex_values:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return scale, vectors


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 50p, 0.35n or 2meg, as a float."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*\s*", str(text).lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * _SCALE.get(match[2], 1.0)


def crossings(time, value, threshold, rising=True):
    """Times where value crosses threshold upward (or downward), by linear interpolation."""
    time = _vector("time", time)
    value = _vector("value", value)
    _same_length(time=time, value=value)
    _strictly_increasing("time", time)
    above = value > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (threshold - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def cycles_to_done(clock_rises, release, done):
    """Rising clock edges from reset release up to and including the edge that raised done."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    if not (np.isfinite(release) and np.isfinite(done)) or done <= release:
        raise ValueError("done must rise after the reset release")
    counted = clock_rises[(clock_rises > release) & (clock_rises <= done)]
    if counted.size == 0:
        raise ValueError("no clock edge between reset release and done")
    return int(counted.size)


def settle_time(time, value, final, tolerance, start, stop):
    """First time after start from which value stays within tolerance (a fraction) of final until stop."""
    time = _vector("time", time)
    value = _vector("value", value)
    _same_length(time=time, value=value)
    if not final or not np.isfinite(final):
        raise ValueError("final value must be finite and non-zero")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("no samples between start and stop")
    outside = np.abs(value[inside] / final - 1) > tolerance
    if outside[-1]:
        return float("inf")
    if not outside.any():
        return float(start)
    return float(time[inside][np.flatnonzero(outside)[-1] + 1])


def matched_loss_db(s11, s12, s21, s22):
    """Least loss of a passive two-port, with both ends conjugately matched: 1 / maximum available gain."""
    s11, s12, s21, s22 = (complex(value) for value in (s11, s12, s21, s22))
    if not all(np.isfinite([s11, s12, s21, s22])) or abs(s21) == 0 or abs(s12) == 0:
        raise ValueError("the two-port needs finite, non-zero transmission both ways")
    network = _two_port([s11], [s12], [s21], [s22])
    k = float(network.stability[0])
    # Below K = 1 scikit-rf's max_gain falls back to the maximum stable gain, so such a network is
    # refused first.
    if k < 1:
        raise ValueError(f"K = {k:.3f} is below 1, so the network is not passive")
    return float(-db10(network.max_gain[0]))
