"""Route pulse response against S21"""

import numpy as np

# Time step of the inverse transform before it is resampled
FINE_STEP = 1e-12


def read_columns(path, count):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) as rows of `count` numbers."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]

    # skip the vector names
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")

    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != count or not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}: row {number} is not {count} numbers")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_s21(path):
    """Frequency and complex S21 from a wrdata file of frequency, real, imaginary."""
    table = read_columns(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_waveform(path):
    """Time and voltage from a wrdata file of a transient."""
    table = read_columns(path, 2)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return table[:, 0], table[:, 1]


def trapezoid_spectrum(freq, amplitude, width, edge, delay):
    """Spectrum of an ngspice PULSE with `width` between 50% points and linear edges.

    The rise starts at `delay`.
    """
    centre = delay + edge + (width - edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(freq, s21, time, amplitude, width, edge, delay):
    """Far-end voltage for a pulse source behind the port resistance, from S21 by inverse FFT.

    S21 = 2 V(far) / V(source), so the far end sees half of S21 times the source spectrum.
    freq must be a uniform grid that starts at 0 Hz.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or len(freq) < 3 or len(s21) != len(freq):
        raise ValueError("frequency and S21 must be equal 1-D arrays of at least 3 points")
    step = freq[1] - freq[0]
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("frequency grid must be uniform from 0 Hz")
    if np.max(time) >= 1 / step:
        raise ValueError("time span reaches the period of the frequency grid")

    # zero-pad above the last frequency for a fine time step
    count = int(np.ceil(1 / (step * FINE_STEP)))
    count += count % 2
    spectrum = trapezoid_spectrum(freq, amplitude, width, edge, delay) * s21 / 2
    samples = np.fft.irfft(spectrum, count) * count * step
    fine_time = np.arange(count) / (count * step)
    return np.interp(time, fine_time, samples)


def compare(time, simulated, predicted):
    """Peak error and rms error relative to the simulated peak, and the peak time error."""
    simulated = np.asarray(simulated)
    predicted = np.asarray(predicted)
    peak = simulated[np.argmax(np.abs(simulated))]
    if peak == 0:
        raise ValueError("simulated response is zero")
    predicted_peak = predicted[np.argmax(np.abs(predicted))]
    return {
        "peak": float(peak),
        "peak_error": float(abs(predicted_peak - peak) / abs(peak)),
        "rms_error": float(np.sqrt(np.mean((predicted - simulated) ** 2)) / abs(peak)),
        "peak_time_error": float(abs(time[np.argmax(np.abs(predicted))]
                                     - time[np.argmax(np.abs(simulated))])),
    }


def check_route(ac_path, tran_path, amplitude, width, edge, delay, step=1e-12):
    """Compare an ngspice transient pulse response with the one predicted from its .ac S21."""
    freq, s21 = read_s21(ac_path)
    sim_time, sim_volts = read_waveform(tran_path)

    # resample the transient on a uniform grid
    time = np.arange(0, sim_time[-1], step)
    simulated = np.interp(time, sim_time, sim_volts)
    predicted = pulse_response(freq, s21, time, amplitude, width, edge, delay)
    return compare(time, simulated, predicted)


def failures(result, peak_tol=0.03, rms_tol=0.03, time_tol=20e-12):
    """Names of the figures of a comparison that exceed their tolerance."""
    limits = {"peak_error": peak_tol, "rms_error": rms_tol, "peak_time_error": time_tol}
    return [name for name, limit in limits.items() if result[name] > limit]
