import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .dcop import BenchError, _environment, simulate
from .measure import MeasureError, crossings, fit_rational, loop_margins, settling_time, step_edge
from .model import Design, Parameters, feedback_network, fit_noise, predict, snr_limit
from .netlist import NetlistError
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP_INCLUDE = ".include $ROOT/ip/giecol.sp"

NOISE_FIT = (100e3, 3e6)  # Hz, white floor and flicker corner are fitted here
SWITCH_FREQUENCY = 1e6  # Hz
BETA_FREQUENCY = 100e3  # Hz, above the bleed and below the input RC
SLEW_LEVELS = (-0.15, 0.15)  # V differential, middle of the swing, pair fully steered
LOW_FREQUENCY_PHASE = 10  # deg, most a plateau reading may be off zero
SHAPE_ORDERS = ((1, 3), (2, 4), (3, 5))  # zeros and poles of the OTA fit, tried in turn
SHAPE_START = 10e3  # Hz
SHAPE_END = 2.0  # times the unity-gain frequency
SHAPE_ERROR = 0.005  # largest rms relative error of the OTA fit
CONTROLS_HIGH = ("input_on", "pedestal", "reset_b", "short_b")  # normal mode, amplify phase
CONTROLS_LOW = ("input_on_b", "pedestal_b", "reset", "short")


# DECKS
def write_deck(template, header, netlist):
    """A run deck: the template's title, the corner's models and cells, then the template body."""
    lines = template.splitlines()
    # ngspice takes the first line as the title whatever it holds, so a dot there would be lost
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise NetlistError("a model deck template has no title line")
    body = []
    for line in lines[1:]:
        if line.strip() == TOP_INCLUDE:
            line = f".include {ROOT / 'ip' / 'giecol.sp'}"
        elif "$ROOT" in line:
            raise NetlistError(f"unexpected $ROOT in '{line.strip()}'")
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run_deck(folder, name, template, header, netlist):
    """Simulate one deck in its own subfolder and return the subfolder."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    simulate(run_folder, write_deck(template.read_text(), header, netlist))
    return run_folder


# OPERATING POINT
def read_operating_point(path):
    """Offset, common-mode error and OTA supply current, after checking the mode and the CMFB."""
    raw = read_raw(path)

    def first(name):
        return float(raw.vector(name)[0])

    supply = first("v(vdd)")
    wrong = [name for name in CONTROLS_HIGH if first(f"v({name})") < 0.95 * supply]
    wrong += [name for name in CONTROLS_LOW if first(f"v({name})") > 0.05 * supply]
    if wrong:
        raise MeasureError(f"controls not in normal amplify mode: {', '.join(wrong)}")
    vcmfb = first("v(vcmfb)")
    if not 0.05 * supply < vcmfb < 0.95 * supply:
        raise MeasureError(f"vcmfb at {vcmfb:.3f} V is railed")
    outp, outn = first("v(outp)"), first("v(outn)")
    current = raw.vector("i(vidd_ota)")
    return {
        "offset": outp - outn,
        "cm_error": 0.5 * (outp + outn) - 0.4,
        "idd_ota": abs(float(np.mean(current[len(current) // 2:]))),
    }


# LOOP
def read_loop(path, design):
    """A0, summing-node parasitic, unity-gain frequency and -135 deg frequency of the amplify-phase loop."""
    raw = read_raw(path)
    f, t_dm = raw.with_scale("t_dm")
    a_ol = raw.vector("a_ol")
    beta = raw.vector("beta")

    if abs(math.degrees(np.angle(a_ol[0]))) > LOW_FREQUENCY_PHASE:
        raise MeasureError(f"open-loop gain at {f[0]:g} Hz is {math.degrees(np.angle(a_ol[0])):.1f} deg off zero, "
                           "so it is no plateau")
    a0 = float(abs(a_ol[0]))

    beta_mid = float(np.interp(math.log(BETA_FREQUENCY), np.log(f), np.abs(beta)))
    c_par = design.c_f / beta_mid - (design.c_in + design.c_f + design.c_ped)
    if c_par < 0:
        raise MeasureError(f"feedback factor {beta_mid:.4f} is above what Cin, Cf and Cped allow")

    margins = loop_margins(f, t_dm)
    phase = np.degrees(np.unwrap(np.angle(t_dm)))
    below = np.nonzero(phase <= -135)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("loop gain phase never falls through -135 deg, so no non-dominant pole is seen")
    i = below[0]
    log_f = np.log10(f)
    f_135 = 10 ** (log_f[i - 1] + (-135 - phase[i - 1]) / (phase[i] - phase[i - 1]) * (log_f[i] - log_f[i - 1]))
    return {"a0": a0, "c_par": c_par, "ugf": margins["unity_frequency"], "f_135": float(f_135),
            "pm": margins["phase_margin"]}


def read_shape(path, design, parameters):
    """Dominant pole, zeros and other poles (Hz) of the OTA as the loop gain shows it.

    The simulated loop gain divided by the feedback network is fitted from SHAPE_START to
    SHAPE_END times its unity-gain frequency. The lowest order that fits within SHAPE_ERROR with
    every pole in the left half plane is kept, because a higher order than the loop needs puts
    a spare pole-zero pair anywhere, often on the right.
    """
    raw = read_raw(path)
    f, t_dm = raw.with_scale("t_dm")
    inside = (f >= SHAPE_START) & (f <= SHAPE_END * parameters.ugf)
    ota = t_dm[inside] / feedback_network(design, parameters, f[inside])
    misses = []
    for zeros, poles in SHAPE_ORDERS:
        if np.count_nonzero(inside) < 3 * (zeros + poles + 1):
            raise MeasureError(f"only {np.count_nonzero(inside)} loop points to fit the OTA's shape")
        zero_roots, pole_roots, error = fit_rational(f[inside], ota, zeros, poles)
        if error > SHAPE_ERROR:
            misses.append(f"{100 * error:.2g} % with {zeros} zeros and {poles} poles")
            continue
        if np.any(pole_roots.real >= 0):
            misses.append(f"a right-half-plane pole with {zeros} zeros and {poles} poles")
            continue
        break
    else:
        raise MeasureError(f"no fit of the OTA's shape: {', '.join(misses)}")
    zero_roots, pole_roots = zero_roots / (2 * math.pi), pole_roots / (2 * math.pi)
    dominant = int(np.argmin(np.abs(pole_roots)))
    if abs(pole_roots[dominant].imag) > 1e-6 * abs(pole_roots[dominant]):
        raise MeasureError("the OTA's lowest fitted pole is complex, so it has no dominant pole")
    return {"dominant_pole": float(-pole_roots[dominant].real), "zeros": tuple(zero_roots),
            "poles": tuple(np.delete(pole_roots, dominant)), "fit_error": error, "order": poles}


def doublet(shape, ugf):
    """The closest real zero and real pole below the unity-gain frequency, in Hz, or None."""
    def real_roots(roots):
        return [-r.real for r in roots if abs(r.imag) <= 1e-6 * abs(r) and 0 < -r.real < ugf]
    pairs = [(abs(z / p - 1), p, z) for z in real_roots(shape["zeros"]) for p in real_roots(shape["poles"])]
    return min(pairs)[1:] if pairs else None


# INPUT SWITCH
def read_switch(path):
    raw = read_raw(path)
    f, impedance = raw.with_scale("z_switch")
    if not f[0] <= SWITCH_FREQUENCY <= f[-1]:
        raise MeasureError(f"switch sweep {f[0]:g} to {f[-1]:g} Hz misses {SWITCH_FREQUENCY:g} Hz")
    resistance = float(np.interp(SWITCH_FREQUENCY, f, impedance.real))
    if resistance <= 0:
        raise MeasureError(f"series input switch reads {resistance:.3g} ohm")
    return resistance


# NOISE
def read_noise(path):
    raw = read_raw(path)
    f, density = raw.with_scale("vn_in")
    inside = (f >= NOISE_FIT[0] * (1 - 1e-9)) & (f <= NOISE_FIT[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three noise points between {NOISE_FIT[0]:g} and {NOISE_FIT[1]:g} Hz")
    white, corner, error = fit_noise(f[inside], density[inside].real)
    at_100k = float(np.exp(np.interp(math.log(100e3), np.log(f), np.log(density.real))))
    return {"white": white, "corner": corner, "fit_error": error, "at_100k": at_100k}


# SLEW
def read_slew(path):
    """Differential output slope between two levels in the middle of the swing, while the pair is steered."""
    raw = read_raw(path)
    t = raw.vector("time")
    source = raw.vector("v(sp)") - raw.vector("v(sn)")
    output = raw.vector("v(outp)") - raw.vector("v(outn)")
    t_edge = step_edge(t, source)
    times = []
    for level in SLEW_LEVELS:
        rising = crossings(t, output, level, 1)
        rising = rising[rising > t_edge]
        if len(rising) == 0:
            raise MeasureError(f"output never rises through {level} V after the pixel edge")
        times.append(rising[0])
    if times[1] <= times[0]:
        raise MeasureError("slew levels crossed out of order")
    return (SLEW_LEVELS[1] - SLEW_LEVELS[0]) / (times[1] - times[0])


# TRANSISTOR ROW
def read_row(path):
    """0.1 % settling time of the transistor row, measured as the row bench measures it."""
    raw = read_raw(path)
    t = raw.vector("time")
    source = raw.vector("v(sp)") - raw.vector("v(sn)")
    output = raw.vector("v(outp)") - raw.vector("v(outn)")
    return settling_time(t, output, step_edge(t, source), band_frac=1e-3, final_window=100e-9)


def measure(folder, header, netlist, temperature):
    design = Design()

    # BLOCK SIMULATIONS
    ac = run_deck(folder, "ac", BENCHES / "model_ac.sp", header, netlist)
    slew_run = run_deck(folder, "slew", BENCHES / "model_slew.sp", header, netlist)
    row_run = run_deck(folder, "row", BENCHES / "row.sp", header, netlist)

    operating = read_operating_point(ac / "model_op.raw")
    loop = read_loop(ac / "model_loop.raw", design)
    noise = read_noise(ac / "model_noise.raw")
    parameters = Parameters(
        a0=loop["a0"], c_par=loop["c_par"], ugf=loop["ugf"], f_135=loop["f_135"],
        slew=read_slew(slew_run / "model_slew.raw"), r_switch=read_switch(ac / "model_switch.raw"),
        noise_white=noise["white"], noise_corner=noise["corner"], offset=operating["offset"],
        temperature=temperature + 273.15)
    shape = read_shape(ac / "model_loop.raw", design, parameters)
    parameters = replace(parameters, dominant_pole=shape["dominant_pole"], zeros=shape["zeros"],
                         poles=shape["poles"])

    # MODEL AGAINST THE TRANSISTORS
    figures = predict(design, parameters)
    t_row = read_row(row_run / "row.raw") * 1e9
    figures["settle_err_pct"] = 100 * abs(figures["t_settle_ns"] - t_row) / t_row
    figures["t_settle_row_ns"] = t_row
    figures["snr_limit_db"] = snr_limit(design)

    # PARAMETERS AS READ
    figures.update({
        "a0_db": 20 * math.log10(parameters.a0),
        "cpar_pf": parameters.c_par * 1e12,
        "ugf_mhz": parameters.ugf * 1e-6,
        "f135_mhz": parameters.f_135 * 1e-6,
        "pm_deg": loop["pm"],
        "shape_poles": shape["order"],
        "shape_fit_err_pct": shape["fit_error"] * 100,
        "slew_v_per_us": parameters.slew * 1e-6,
        "r_switch_ohm": parameters.r_switch,
        "noise_nv": parameters.noise_white * 1e9,
        "noise_corner_khz": parameters.noise_corner * 1e-3,
        "noise_fit_err_pct": noise["fit_error"] * 100,
        "noise_100k_nv": noise["at_100k"] * 1e9,
        "vos_mv": operating["offset"] * 1e3,
        "vocm_err_mv": operating["cm_error"] * 1e3,
        "idd_ota_ma": operating["idd_ota"] * 1e3,
    })
    pair = doublet(shape, parameters.ugf)
    if pair is not None:
        figures["doublet_pole_mhz"], figures["doublet_zero_mhz"] = pair[0] * 1e-6, pair[1] * 1e-6
    return figures


def main():
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        try:
            temperature = float(_environment("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']}") from None
        figures = measure(folder, header, netlist, temperature)
    except (BenchError, NetlistError, RawFileError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
