import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.signal import zpk2ss

from .measure import MeasureError, settling_time, step_edge

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Design:
    """Sizes and row timing of the design, differential where a voltage is meant."""

    c_in: float = 4e-12
    c_f: float = 1e-12
    c_ped: float = 0.3125e-12
    r_source: float = 2e3
    ideal_gain: float = 4.0
    dark: float = -0.25  # V, output after reset release
    pixel_step: float = 0.125  # V, full-scale pixel step
    edge: float = 1e-9  # s, pixel edge, 0 to 100 %
    t_read: float = 250e-9  # s, row sample after the pixel edge
    t_cds: float = 550e-9  # s, reset release to row sample
    t_record: float = 999.5e-9  # s, end of the row bench after the pixel edge
    full_scale: float = 0.25  # V, output sine peak
    spec_density: float = 15e-9  # V/rtHz, the specification's noise limit
    spec_settling: float = 250e-9  # s, the specification's settling limit


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner, as read from its simulations."""

    a0: float  # open-loop gain
    c_par: float  # F, summing-node parasitic a side
    ugf: float  # Hz, unity-gain frequency of the loop gain
    f_135: float  # Hz, where the loop gain's phase reaches -135 deg (inf for a single-pole loop)
    slew: float  # V/s, differential output
    r_switch: float  # ohm, series input switch
    noise_white: float  # V/rtHz, input-referred floor
    noise_corner: float  # Hz, flicker corner
    offset: float  # V, differential output
    temperature: float  # K
    dominant_pole: float = math.nan  # Hz, fitted to the loop gain; nan pins two poles to ugf and f_135
    zeros: tuple = ()  # Hz, s/2pi of the OTA's zeros, fitted with the dominant pole
    poles: tuple = ()  # Hz, s/2pi of the OTA's other poles


# STATIC GAIN
def feedback_factor(design, c_par):
    """beta = Cf / (Cf + Cin + Cped + Cpar)."""
    return design.c_f / (design.c_f + design.c_in + design.c_ped + c_par)


def loop_gain(design, parameters):
    """A0 beta."""
    return parameters.a0 * feedback_factor(design, parameters.c_par)


def closed_loop_gain(design, parameters):
    """(Cin / Cf) / (1 + 1 / (A0 beta))."""
    return (design.c_in / design.c_f) / (1 + 1 / loop_gain(design, parameters))


# FEEDBACK NETWORK
def input_resistance(design, parameters):
    """Pixel source and series input switch."""
    return design.r_source + parameters.r_switch


def input_time_constant(design, parameters):
    """(Rsource + Rswitch) Cin, with the summing node held by the loop."""
    return input_resistance(design, parameters) * design.c_in


def feedback_network(design, parameters, f):
    """beta(jf) = Cf / (Cf + Cped + Cpar + Cin / (1 + jf R Cin)), the pixel source at AC ground.

    Above 1 / (2 pi R Cin) the source resistance hides Cin from the summing node, so beta rises
    and the loop's crossing moves up, while the plate still charges through R.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_in = design.c_in / (1 + s * input_time_constant(design, parameters))
    return design.c_f / (design.c_f + design.c_ped + parameters.c_par + c_in)


def ota_poles(design, parameters, iterations=50):
    """Dominant and non-dominant pole of A = A0 / ((1 + s/pa)(1 + s/p2)), in Hz.

    They put the unity gain of A beta at the loop's unity-gain frequency and its phase at -135 deg
    where the loop's is, once the feedback network's own magnitude and phase are taken out.
    """
    a0, ugf, f_135 = parameters.a0, parameters.ugf, parameters.f_135
    beta_ugf = abs(feedback_network(design, parameters, ugf))
    lead_135 = math.degrees(np.angle(feedback_network(design, parameters, f_135))) if math.isfinite(f_135) else 0.0
    p2 = f_135
    for _ in range(iterations):
        ratio = (a0 * beta_ugf) ** 2 / (1 + (ugf / p2) ** 2) - 1
        if ratio <= 0:
            raise MeasureError(f"A0 beta of {a0 * beta_ugf:.3g} cannot reach unity at {ugf:.3g} Hz")
        pa = ugf / math.sqrt(ratio)
        if not math.isfinite(f_135):
            break
        lag = 135 + lead_135 - math.degrees(math.atan(f_135 / pa))
        if not 0 < lag < 90:
            raise MeasureError(f"the loop's phase at {f_135:.3g} Hz leaves {lag:.1f} deg for a second pole")
        p2 = f_135 / math.tan(math.radians(lag))
    return pa, p2


def fitted_shape(parameters):
    """State space of R(s) = prod(1 - s/z) / prod(1 - s/p), R(0) = 1, from the fitted roots.

    The fit of the loop gain holds the level shifters' pole-zero doublet next to the non-dominant
    poles. A doublet a few percent apart barely moves the unity-gain frequency or the -135 deg
    point, but its zero becomes a closed-loop pole, so the step keeps a tail that grows with
    fz - fp and decays near fz. Every pole must lie in the left half plane.
    """
    zeros = 2 * math.pi * np.asarray(parameters.zeros, dtype=complex)
    poles = 2 * math.pi * np.asarray(parameters.poles, dtype=complex)
    if len(poles) == 0 or len(zeros) > len(poles):
        raise MeasureError(f"{len(zeros)} zeros over {len(poles)} poles is no proper OTA shape")
    if np.any(poles.real >= 0) or not np.all(np.isfinite(poles)) or not np.all(np.isfinite(zeros)):
        raise MeasureError("the fitted OTA has a pole on or right of the imaginary axis")
    gain = np.prod(-poles) / np.prod(-zeros)
    if abs(gain.imag) > 1e-9 * abs(gain):
        raise MeasureError("fitted roots are not in conjugate pairs")
    a, b, c, d = zpk2ss(zeros, poles, gain.real)
    return np.real(a), np.real(b[:, 0]), np.real(c[0]), float(np.real(d[0, 0]))


# DYNAMICS
def source_waveform(design, t, step):
    """Pixel step with a linear edge centred on t = 0."""
    return step * np.clip(t / design.edge + 0.5, 0, 1)


def step_response(design, parameters, step, t):
    """Differential output at times t for a pixel step whose edge is centred on t = 0.

    The states are the voltage q across Cin, the output change y and the OTA's states ahead of its
    dominant pole. Charge on the summing node gives its voltage x = (Cin q - Cf y) / (Cf + Cped + Cpar),
    the plate charges through R, and the OTA is A0 R(s) / (1 + s/pa) with its output rate held
    within the slew rate. R(s) is the fitted shape when the parameters carry one, and otherwise
    1 / (1 + s/p2) with pa and p2 pinned to the unity-gain and -135 deg frequencies.
    """
    if parameters.poles:
        pa = parameters.dominant_pole
        a, b, c, d = fitted_shape(parameters)
    else:
        pa, p2 = ota_poles(design, parameters)
        if math.isinf(p2):
            a, b, c, d = np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
        else:
            w2 = 2 * math.pi * p2
            a, b, c, d = np.array([[-w2]]), np.array([w2]), np.array([1.0]), 0.0
    wa = 2 * math.pi * pa
    a0, slew = parameters.a0, parameters.slew
    c_in, c_f, c_x = design.c_in, design.c_f, design.c_ped + parameters.c_par
    resistance = input_resistance(design, parameters)

    def summing_node(source, q, y):
        if resistance == 0:
            return (c_in * source - c_f * y) / (c_in + c_f + c_x)
        return (c_in * q - c_f * y) / (c_f + c_x)

    def derivative(time, state):
        q, y, inner = state[0], state[1], state[2:]
        source = step * min(max(time / design.edge + 0.5, 0.0), 1.0)
        x = summing_node(source, q, y)
        charge = 0.0 if resistance == 0 else (source - q - x) / (resistance * c_in)
        drive = c @ inner + d * x
        rate = wa * (a0 * drive - y)
        return [charge, min(max(rate, -slew), slew), *(a @ inner + b * x)]

    start = -design.edge / 2
    after = t[t > start]
    solution = solve_ivp(derivative, (start, after[-1]), np.zeros(2 + len(b)), t_eval=after,
                         method="LSODA", max_step=design.edge / 4, rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise MeasureError(f"step response did not integrate: {solution.message}")
    output = np.zeros_like(t, dtype=float)
    output[t > start] = solution.y[1]
    return design.dark + parameters.offset + output


def row_waveforms(design, parameters, step=None, resolution=0.1e-9):
    """Time, source and output of the model row, with the same record as the row bench."""
    step = design.pixel_step if step is None else step
    t = np.arange(-100e-9, design.t_record + resolution / 2, resolution)
    return t, source_waveform(design, t, step), step_response(design, parameters, step, t)


def model_settling_time(design, parameters):
    """0.1 % settling time from the 50 % point of the pixel edge, as the row bench reads it."""
    t, source, output = row_waveforms(design, parameters)
    return settling_time(t, output, step_edge(t, source), band_frac=1e-3, final_window=100e-9)


def sample_error(design, parameters):
    """Output step at t_read against the ideal gain times the pixel step, in percent."""
    t, source, output = row_waveforms(design, parameters)
    t_edge = step_edge(t, source)
    before = np.interp(t_edge - design.edge, t, output)
    moved = np.interp(t_edge + design.t_read, t, output) - before
    ideal = design.ideal_gain * design.pixel_step
    return 100 * (moved - ideal) / ideal


# NOISE
def fit_noise(f, density):
    """White floor and flicker corner of S(f) = white^2 (1 + corner / f), least squares in relative error."""
    f = np.asarray(f, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.ndim != 1 or power.shape != f.shape or len(f) < 3:
        raise MeasureError("need at least three noise points of equal length")
    if not (np.all(np.isfinite(power)) and np.all(power > 0) and np.all(f > 0)):
        raise MeasureError("noise densities and frequencies must be positive and finite")
    matrix = np.column_stack([1 / power, 1 / (f * power)])
    (white_power, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if white_power <= 0 or flicker < 0:
        raise MeasureError(f"noise fit gives a floor of {white_power:.3g} V2/Hz and a flicker term of "
                           f"{flicker:.3g} V2, which is no white floor plus a flicker corner")
    white = math.sqrt(white_power)
    corner = flicker / white_power
    fitted = white * np.sqrt(1 + corner / f)
    error = float(np.sqrt(np.mean((fitted / np.sqrt(power) - 1) ** 2)))
    return white, corner, error


def noise_band(design):
    """Band of the row sample in Hz.

    Below 1 / (2 pi t_cds) the noise stored on Cin at reset release cancels in the sample. The
    upper edge is the noise bandwidth of a single pole that settles to 0.1 % of full scale in the
    specification's 250 ns; a faster loop collects more white noise, which snr_loop_band_db shows.
    """
    low = 1 / (2 * math.pi * design.t_cds)
    high = math.pi / 2 * math.log(2000) / (2 * math.pi * design.spec_settling)
    return low, high


def integrated_noise(white, corner, low, high):
    """rms of white^2 (1 + corner / f) from low to high."""
    if not 0 < low < high:
        raise MeasureError(f"empty noise band {low:g} to {high:g} Hz")
    return white * math.sqrt((high - low) + corner * math.log(high / low))


def ktc_noise_estimate(design, parameters):
    """Input-referred differential kT/C of the reset, an estimate that .noise cannot make.

    Opening the reset switch leaves sqrt(kT Csum) of charge on each summing node, which the
    amplify phase moves onto Cf; referred to the input through Cin it is sqrt(kT Csum) / Cin a side.
    """
    c_sum = design.c_in + design.c_f + design.c_ped + parameters.c_par
    return math.sqrt(2 * BOLTZMANN * parameters.temperature * c_sum) / design.c_in


def record_snr(amplitude, noise_rms, samples=4096, cycles=401, seed=1):
    """SNR in dB of a coherent sine plus Gaussian noise over one record, by FFT."""
    if samples < 16 or not 0 < cycles < samples // 2 or math.gcd(cycles, samples) != 1:
        raise MeasureError(f"{cycles} cycles in {samples} samples is not a coherent single bin")
    if amplitude <= 0 or noise_rms <= 0:
        raise MeasureError("amplitude and noise must be positive")
    n = np.arange(samples)
    rng = np.random.default_rng(seed)
    record = amplitude * np.sin(2 * np.pi * cycles * n / samples) + rng.normal(0.0, noise_rms, samples)
    power = np.abs(np.fft.fft(record)) ** 2
    signal = power[cycles] + power[samples - cycles]
    noise = power.sum() - power[0] - signal
    return 10 * math.log10(signal / noise)


def row_snr(design, parameters, band=None):
    """SNR over a 4096-sample record of a full-scale sine with the band's noise, both at the input.

    The pixel sine of full_scale / ideal_gain gives the full-scale output, and the closed-loop gain
    scales signal and noise alike. Every sample sees the whole band, which lies mostly above half
    the row rate, so the samples are drawn independent with the band's variance.
    """
    low, high = noise_band(design) if band is None else band
    noise = integrated_noise(parameters.noise_white, parameters.noise_corner, low, high)
    return record_snr(design.full_scale / design.ideal_gain, noise)


def snr_limit(design):
    """SNR with the specification's 15 nV/rtHz, flat, in the same band and record."""
    low, high = noise_band(design)
    noise = integrated_noise(design.spec_density, 0.0, low, high)
    return record_snr(design.full_scale / design.ideal_gain, noise)


def predict(design, parameters):
    """Every figure of the model for one corner."""
    low, high = noise_band(design)
    input_rms = integrated_noise(parameters.noise_white, parameters.noise_corner, low, high)
    loop_band = (low, math.pi / 2 * parameters.ugf)
    ktc = ktc_noise_estimate(design, parameters)
    pa, p2 = ota_poles(design, parameters)
    if parameters.poles:
        pa = parameters.dominant_pole
    return {
        "t_settle_ns": model_settling_time(design, parameters) * 1e9,
        "sample_err_pct": sample_error(design, parameters),
        "snr_db": row_snr(design, parameters),
        "snr_loop_band_db": row_snr(design, parameters, band=loop_band),
        "snr_with_ktc_db_estimate": record_snr(design.full_scale / design.ideal_gain, math.hypot(input_rms, ktc)),
        "noise_in_uv": input_rms * 1e6,
        "ktc_in_uv_estimate": ktc * 1e6,
        "gain": closed_loop_gain(design, parameters),
        "abeta_db": 20 * math.log10(loop_gain(design, parameters)),
        "tau_in_ns": input_time_constant(design, parameters) * 1e9,
        "ota_pole_khz": pa * 1e-3,
        "p2_mhz": p2 * 1e-6,
    }
