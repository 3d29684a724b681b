#!/usr/bin/env python3
"""Random jitter estimate of the Tinmere loop from transistor-level noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate: .noise at frozen bias points, an impulse
sensitivity function from a kicked transient, and the fitted loop's transfer
functions.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ("spice/coil.spice", "spice/vco.spice")

LOOP_KEYS = (
    "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "delay_s",
    "fref_hz", "divide", "band", "vctrl_v", "overlap_s",
)
POSITIVE_KEYS = (
    "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "fref_hz", "divide",
    "vctrl_v",
)

BAND_LOW = 1e4
BAND_HIGH = 62.5e6

# assumed floors, single-sideband, referred to the 125 MHz reference input
REFERENCE_FLOOR_DBC = -150.0
DIVIDER_FLOOR_DBC = -155.0

KICKS = 16
KICK_CYCLES = 10
KICK_CHARGE = 20e-15
KICK_CURRENT = 4e-3
SETTLE = 4e-9
WINDOW = 0.75e-9
STEP = 1.25e-12
BIAS_POINTS = 24
HARMONICS = 6

NOISE_SWEEP = "dec 5 1e4 1e8"


class BudgetError(Exception):
    pass


# loop file

def read_loop(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BudgetError(f"cannot read loop file {path}: {error.strerror}")

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", text)
        if not match:
            raise BudgetError(f"{path}:{number}: not a line of one key, an equals sign and one value")
        key, word = match.groups()
        if key not in LOOP_KEYS:
            raise BudgetError(f"{path}:{number}: unknown key {key}")
        if key in values:
            raise BudgetError(f"{path}:{number}: {key} given twice")
        try:
            value = float(word)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {key} is not a number: {word}")
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {key} is not finite: {word}")
        values[key] = value

    missing = [key for key in LOOP_KEYS if key not in values]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    for key in POSITIVE_KEYS:
        if values[key] <= 0:
            raise BudgetError(f"{path}: {key} must be positive, not {values[key]:g}")
    for key in ("delay_s", "overlap_s"):
        if values[key] < 0:
            raise BudgetError(f"{path}: {key} must not be negative")
    if values["overlap_s"] * values["fref_hz"] >= 1:
        raise BudgetError(f"{path}: overlap_s fills the whole reference period")
    band = values["band"]
    if band != int(band) or not 0 <= band <= 15:
        raise BudgetError(f"{path}: band must be a code from 0 to 15, not {band:g}")
    values["band"] = int(band)
    if values["divide"] != int(values["divide"]):
        raise BudgetError(f"{path}: divide must be an integer")
    return values


# loop transfer functions

def filter_impedance(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def open_loop(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (loop["icp_a"] * filter_impedance(loop, frequency) * 2 * np.pi * loop["kvco_hz_per_v"]
            / (2 * np.pi * loop["divide"] * s) * np.exp(-s * loop["delay_s"]))


def transfers(loop, frequency):
    """Squared magnitudes from each kind of source to the output phase."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = open_loop(loop, frequency)
    closed = 1 / (1 + gain)
    vco = 2 * np.pi * loop["kvco_hz_per_v"] / s
    return {
        "oscillator": np.abs(closed) ** 2,
        "pump": np.abs(filter_impedance(loop, frequency) * vco * closed) ** 2,
        "filter": np.abs(vco * closed) ** 2,
        "input": loop["divide"] ** 2 * np.abs(gain * closed) ** 2,
    }


def crossover(loop):
    frequency = np.logspace(3, 9, 6001)
    magnitude = np.abs(open_loop(loop, frequency))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BudgetError("the open loop gain has no unity crossing between 1 kHz and 1 GHz")
    index = below[0]
    high = frequency[index]
    margin = 180 + np.degrees(np.angle(open_loop(loop, high)))
    return high, margin


def floor_density(dbc):
    return 2 * 10 ** (dbc / 10)


def band_grid(points=600):
    return np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), points)


def integrate(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def jitter(frequency, density, carrier):
    return math.sqrt(integrate(frequency, density)) / (2 * math.pi * carrier)


def log_interpolate(x, xp, fp):
    fp = np.maximum(np.asarray(fp, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


# impulse sensitivity

def crossings(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    sign = signal >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), np.where(sign[index + 1], 1, -1)


def rising(time, signal):
    times, direction = crossings(time, signal)
    return times[direction > 0]


def isf_samples(quiet, kicked, kicks, charge, window, spacing):
    """Cycle phase of every kick and its phase step per unit charge.

    quiet holds every zero crossing of the quiet run and its rising ones,
    kicked every zero crossing of the kicked run, paired by index.
    """
    quiet_all, quiet_rising = quiet
    count = min(len(quiet_all), len(kicked))
    shift = np.asarray(kicked[:count]) - np.asarray(quiet_all[:count])
    reference = np.asarray(quiet_all[:count])

    def settled(end):
        chosen = (reference >= end - window) & (reference < end)
        if np.count_nonzero(chosen) < 2:
            raise BudgetError(f"fewer than two settled crossings before {end * 1e9:.3f} ns")
        return float(np.mean(shift[chosen]))

    phases, sensitivity = [], []
    for index, kick in enumerate(kicks):
        end = kicks[index + 1] if index + 1 < len(kicks) else kick + spacing
        before = settled(kick)
        after = settled(end)
        previous = quiet_rising[quiet_rising <= kick]
        following = quiet_rising[quiet_rising > kick]
        if len(previous) == 0 or len(following) == 0:
            raise BudgetError(f"no rising crossing around the kick at {kick * 1e9:.3f} ns")
        period = following[0] - previous[-1]
        phases.append((kick - previous[-1]) / period)
        sensitivity.append(-2 * math.pi * (after - before) / period / charge)
    return np.array(phases), np.array(sensitivity)


def fourier_fit(phases, values, harmonics):
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 1:
        raise BudgetError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(2 * np.pi * order * phases)
        result += coefficients[2 * order] * np.sin(2 * np.pi * order * phases)
    return result


def oscillator_density(sensitivity, carrier_noise, offset_noise, offsets):
    """Phase noise (rad^2/Hz, single-sided) from Hajimiri's formula.

    sensitivity holds the ISF over qmax at each bias point (rad/C).
    carrier_noise maps a device to its noise current density (A^2/Hz) into
    the tank near the carrier at each bias point, offset_noise to an array of
    bias points by offsets. The noise modulating function is the square root
    of each device's own density, so every harmonic but dc takes the density
    near the carrier and dc takes it at the offset, which carries flicker.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    total = np.zeros_like(offsets)
    by_device = {}
    for device, near in carrier_noise.items():
        near = np.asarray(near, dtype=float)
        white = np.mean(sensitivity ** 2 * near) - np.mean(sensitivity * np.sqrt(near)) ** 2
        low = np.asarray(offset_noise[device], dtype=float)
        dc = np.mean(sensitivity[:, None] * np.sqrt(low), axis=0) ** 2
        share = (white + dc) / (2 * np.pi * offsets) ** 2
        by_device[device] = share
        total += share
    return total, by_device


# budget

def budget(loop, sources, frequency):
    """Output phase noise by source and rms jitter in seconds."""
    carrier = loop["fref_hz"] * loop["divide"]
    gains = transfers(loop, frequency)
    kinds = {"osc": "oscillator", "pump": "pump", "filter": "filter",
             "ref": "input", "divider": "input"}
    output = {name: sources[name] * gains[kinds[name]] for name in kinds}
    total = sum(output.values())
    figures = {name: jitter(frequency, density, carrier) for name, density in output.items()}
    figures["total"] = jitter(frequency, total, carrier)
    return output, total, figures


# simulation

def fail(message):
    raise BudgetError(message)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"missing environment {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            fail(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd


def preamble(title, header, netlist, oscillator=False):
    text = f"* {title}\n.include {header}\n.include {netlist}\n"
    if oscillator:
        for level in LEVELS:
            text += f".include {os.path.join(ROOT, level)}\n"
    # newton from zero overflows cosh in the varactor model, so start with gmin stepping
    text += ".option num_threads=1 method=trap noopiter\n\n"
    text += "vsupply vdd 0 {vdd}\nvground vss 0 0\n"
    text += "iref vss ibias 20u\nrref ibias vdd 5meg\n"
    text += "xbias ibias vdd vss vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    return text


def oscillator_circuit(band):
    bits = " ".join("vdd" if (band >> bit) & 1 else "vss" for bit in range(4))
    return (
        f"xvco tank_p tank_n vctrl {bits} vtg vvar_a vvar_b vvar_c vsw vdd vdd vss vco\n"
        "xbuffer tank_p tank_n clk_p clk_n vtg vdd vss cml_buffer\n"
        "xinput tank_p tank_n clk_tank vdd vss div_input\n"
        "xprescaler clk_tank clk_half clk_half_b vdd vss div2_tspc\n"
        "ccounter clk_half vss 10f\n"
        # the feedback edge latch on clk_half_b, its data held low
        "xlatch clk_half_b vss latch_out vdd vss edge_latch\n"
        "cwlatch_out latch_out vss 15f\n"
        "cload_p clk_p vss 150f\ncload_n clk_n vss 150f\n"
        "cwclk_p clk_p vss 20f\ncwclk_n clk_n vss 20f\n"
        "cwtank_p tank_p vss 20f\ncwtank_n tank_n vss 20f\n"
        "cwclk_tank clk_tank vss 3f\ncwclk_half clk_half vss 3f\ncwclk_half_b clk_half_b vss 1f\n"
        "cwvtg vtg vss 15f\ncwvvar_a vvar_a vss 10f\ncwvvar_b vvar_b vss 10f\ncwvvar_c vvar_c vss 10f\n"
        "cwvsw vsw vss 15f\ncwvmid vmid vss 15f\ncwibias ibias vss 10f\n"
        ".nodeset v(xvco.xvaractor.gate_p_a)={vdd-1.1} v(xvco.xvaractor.gate_n_a)={vdd-1.1}\n"
        ".nodeset v(xvco.xvaractor.gate_p_b)={vdd-0.7} v(xvco.xvaractor.gate_n_b)={vdd-0.7}\n"
        ".nodeset v(xvco.xvaractor.gate_p_c)={vdd-0.3} v(xvco.xvaractor.gate_n_c)={vdd-0.3}\n"
    )


def run_deck(work, name, text, outputs):
    deck = os.path.join(work, name + ".sp")
    log = os.path.join(work, name + ".log")
    for output in outputs:
        if os.path.exists(output):
            os.remove(output)
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=work)
    with open(log, errors="replace") as handle:
        report = handle.read()
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} on {name}.sp, see {log}")
    # a singular matrix warning inside gmin or source stepping is not a failure
    # when the stepping completes, so only these count
    for pattern in ("timestep too small", "simulation(s) aborted", "no such vector", "error"):
        if pattern in report.lower():
            fail(f"{name}.sp reports '{pattern}', see {log}")
    for output in outputs:
        if not os.path.isfile(output) or os.path.getsize(output) == 0:
            fail(f"{name}.sp wrote no {os.path.basename(output)}, see {log}")


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"unreadable data in {path}: {error}")
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        fail(f"{path} holds {table.shape[1]} columns or values that are not finite")
    return table


def read_raw(path):
    """Vectors of an ascii raw file, by name."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    names, count, points, start = [], None, None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Values:"):
            start = index + 1
            break
    if start is None or not names or points is None:
        fail(f"{path} is not an ascii raw file")
    words = " ".join(lines[start:]).split()
    if len(words) != points * (count + 1):
        fail(f"{path} holds {len(words)} values, not {points * (count + 1)}")
    values = np.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)
    return {name: values[:, 1 + k] for k, name in enumerate(names)}


COMPONENTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs")
KIT_INSIDES = ("rend1", "rend2", "rbody", "rhead")


def device_densities(vectors):
    """Output noise power density of each device, summed over its pieces."""
    devices = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        tail = name[len("onoise") + 1:]
        parts = tail.split(".")
        if parts[-1] in COMPONENTS or parts[-1].endswith(("_1overf", "_thermal")):
            continue
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        if len(parts) > 1 and (parts[-1].startswith("msky130") or parts[-1] in KIT_INSIDES):
            parts = parts[:-1]
        key = ".".join(parts)
        devices[key] = devices.get(key, 0) + np.asarray(values) ** 2
    total = np.asarray(vectors["onoise_spectrum"]) ** 2
    if not np.all(np.isfinite(total)) or not all(np.all(np.isfinite(values)) for values in devices.values()):
        fail("the noise analysis gave values that are not finite")
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.05, atol=1e-40):
        fail("device noise does not add up to the total noise")
    return devices


def oscillator_runs(work, header, netlist, loop, vdd):
    stop_estimate = SETTLE + (KICKS + 1) * KICK_CYCLES / (loop["fref_hz"] * loop["divide"]) + 3e-9
    base = preamble(f"tinmere noise budget, oscillator, band {loop['band']}", header, netlist, True)
    base += oscillator_circuit(loop["band"])
    base += f"vtune vctrl 0 {loop['vctrl_v']:.6g}\n"
    start = f".ic v(tank_p)={vdd + 0.02:.6g} v(tank_n)={vdd - 0.02:.6g}\n"

    def transient(name, kick):
        data = os.path.join(work, name + ".txt")
        text = base + kick + start
        text += (".control\nset num_threads=1\nset wr_singlescale\n"
                 f"tran {STEP:.6g} {stop_estimate:.6g} 0 {STEP:.6g}\n"
                 f"wrdata {data} v(tank_p) v(tank_n)\nquit\n.endc\n.end\n")
        run_deck(work, name, text, [data])
        table = read_table(data, 3)
        if table[-1, 0] < 0.999 * stop_estimate:
            fail(f"{name}.sp stopped at {table[-1, 0]:.4g} s")
        return table

    quiet = transient("isf_quiet", "ikick tank_n tank_p 0\n")
    time, difference = quiet[:, 0], quiet[:, 1] - quiet[:, 2]
    upward = rising(time, difference)
    upward_settled = upward[upward > SETTLE]
    if len(upward_settled) < (KICKS + 1) * KICK_CYCLES:
        fail(f"the oscillator gave {len(upward_settled)} cycles after {SETTLE * 1e9:g} ns, too few")
    frequency = 1 / np.mean(np.diff(upward_settled[:KICKS * KICK_CYCLES]))
    amplitude = np.max(np.abs(difference[time > SETTLE]))
    if amplitude < 0.1:
        fail(f"the tank swings {amplitude:.3f} V, the oscillator did not start")

    # kicks at evenly spread phases, one every KICK_CYCLES cycles
    half = KICK_CHARGE / KICK_CURRENT / 2
    kicks, points = [], ["0 0"]
    for index in range(KICKS):
        cycle = 1 + index * KICK_CYCLES
        period = upward_settled[cycle + 1] - upward_settled[cycle]
        centre = upward_settled[cycle] + (index + 0.5) / KICKS * period
        kicks.append(centre)
        # 2 ps edges around a flat top give exactly the wanted charge
        for moment, level in ((centre - half - 1e-12, 0), (centre - half + 1e-12, KICK_CURRENT),
                              (centre + half - 1e-12, KICK_CURRENT), (centre + half + 1e-12, 0)):
            points.append(f"{moment:.9e} {level:g}")
    kick_text = "ikick tank_n tank_p pwl(" + " ".join(points) + ")\n"
    kicked = transient("isf_kicked", kick_text)

    quiet_cross, _ = crossings(time, difference)
    kicked_cross, _ = crossings(kicked[:, 0], kicked[:, 1] - kicked[:, 2])
    phases, samples = isf_samples((quiet_cross, upward), kicked_cross, np.array(kicks), KICK_CHARGE,
                                  WINDOW, KICK_CYCLES / frequency)
    coefficients = fourier_fit(phases, samples, HARMONICS)
    residual = np.std(samples - fourier_eval(coefficients, phases)) / np.std(samples)
    if residual > 0.2:
        fail(f"the impulse sensitivity does not fit {HARMONICS} harmonics, residual {residual:.2f}")

    # tank voltages over one cycle just before the first kick
    cycle_start = upward_settled[0]
    cycle_end = upward_settled[1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = cycle_start + bias_phase * (cycle_end - cycle_start)
    bias_p = np.interp(moments, time, quiet[:, 1])
    bias_n = np.interp(moments, time, quiet[:, 2])
    return {
        "frequency": frequency, "amplitude": amplitude, "phases": phases, "samples": samples,
        "coefficients": coefficients, "residual": residual, "bias_phase": bias_phase,
        "bias_p": bias_p, "bias_n": bias_n,
    }


def oscillator_noise(work, header, netlist, loop, vdd, isf):
    text = preamble(f"tinmere noise budget, oscillator noise at bias points, band {loop['band']}",
                    header, netlist, True)
    text += oscillator_circuit(loop["band"])
    text += f"vtune vctrl 0 {loop['vctrl_v']:.6g}\n"
    text += f"vhold_p tank_p 0 dc {isf['bias_p'][0]:.6g} ac 1\n"
    text += f"vhold_n tank_n 0 dc {isf['bias_n'][0]:.6g}\n"
    text += "* differential current into the tank, 1 V per A\n"
    text += "hsense sense 0 poly(2) vhold_p vhold_n 0 0.5 -0.5\n"
    text += ".control\nset num_threads=1\nset filetype=ascii\n"
    outputs = []
    for index, (held_p, held_n) in enumerate(zip(isf["bias_p"], isf["bias_n"])):
        offset = os.path.join(work, f"osc_offset_{index:02d}.raw")
        near = os.path.join(work, f"osc_carrier_{index:02d}.raw")
        outputs += [offset, near]
        text += f"alter vhold_p dc = {held_p:.6g}\nalter vhold_n dc = {held_n:.6g}\n"
        text += f"noise v(sense) vhold_p {NOISE_SWEEP} 1\nsetplot noise1\nwrite {offset}\n"
        text += "destroy all\n"
        text += f"noise v(sense) vhold_p lin 1 {isf['frequency']:.6g} {isf['frequency']:.6g} 1\n"
        text += f"setplot noise1\nwrite {near}\ndestroy all\n"
    text += "quit\n.endc\n.end\n"
    run_deck(work, "osc_noise", text, outputs)

    offsets, carrier, low = None, {}, {}
    for index in range(len(isf["bias_p"])):
        offset_vectors = read_raw(outputs[2 * index])
        near_vectors = read_raw(outputs[2 * index + 1])
        if offsets is None:
            offsets = offset_vectors["frequency"]
        elif not np.allclose(offsets, offset_vectors["frequency"]):
            fail("the oscillator noise sweeps differ in frequency")
        for device, density in device_densities(offset_vectors).items():
            low.setdefault(device, []).append(density)
        for device, density in device_densities(near_vectors).items():
            carrier.setdefault(device, []).append(density[0])
    for device in carrier:
        if len(carrier[device]) != len(isf["bias_p"]) or device not in low:
            fail(f"device {device} is missing at some bias points")
    carrier = {device: np.array(values) for device, values in carrier.items()}
    low = {device: np.array(values) for device, values in low.items()}
    return offsets, carrier, low


def pump_noise(work, header, netlist, loop, vdd):
    text = preamble("tinmere noise budget, charge pump with up and dn on", header, netlist)
    text += (
        "vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 {vdd}\nvdnb dnb 0 0\n"
        "ven en 0 {vdd}\nvtrim0 trim0 0 {vdd}\nvtrim1 trim1 0 0\n"
        f"vhold out 0 dc {loop['vctrl_v']:.6g} ac 1\n"
        "xpump up upb dn dnb en trim0 trim1 vmid out vdd vss charge_pump\n"
        "hsense sense 0 vhold 1\n"
    )
    raw = os.path.join(work, "pump_noise.raw")
    text += (".control\nset num_threads=1\nset filetype=ascii\n"
             f"noise v(sense) vhold {NOISE_SWEEP} 1\nsetplot noise1\nwrite {raw}\nquit\n.endc\n.end\n")
    run_deck(work, "pump_noise", text, [raw])
    vectors = read_raw(raw)
    return vectors["frequency"], np.asarray(vectors["onoise_spectrum"]) ** 2, device_densities(vectors)


def filter_noise(work, header, netlist, loop, vdd):
    text = preamble("tinmere noise budget, loop filter", header, netlist)
    # a noiseless 1 Tohm holds vctrl at the lock point, as the pump's output does
    text += (
        f"vset set 0 dc {loop['vctrl_v']:.6g} ac 1\n"
        "rhold vctrl set 1e12 noisy=0\n"
        "xfilter vctrl vss vmid vdd vss loop_filter\n"
    )
    raw = os.path.join(work, "filter_noise.raw")
    text += (".control\nset num_threads=1\nset filetype=ascii\n"
             f"noise v(vctrl) vset {NOISE_SWEEP} 1\nsetplot noise1\nwrite {raw}\nquit\n.endc\n.end\n")
    run_deck(work, "filter_noise", text, [raw])
    vectors = read_raw(raw)
    return vectors["frequency"], np.asarray(vectors["onoise_spectrum"]) ** 2, device_densities(vectors)


def check_devices(netlist):
    with open(netlist) as handle:
        if "g5v0d10v5" in handle.read().lower():
            fail("the netlist holds a g5v0d10v5 device, whose noise the kit models wrongly")


# phase noise by source

SOURCES = ("osc", "pump", "filter", "ref", "divider")
PHASE_NOISE_FILE = "phase_noise.txt"


def single_sideband(density):
    """dBc/Hz of a single-sided phase noise density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float) / 2, 1e-30))


def free_running(offsets, density, offset):
    """Free oscillator's phase noise at one offset, dBc/Hz, interpolated on log axes."""
    offsets = np.asarray(offsets, dtype=float)
    if not offsets[0] <= offset <= offsets[-1]:
        fail(f"the oscillator noise sweep from {offsets[0]:g} to {offsets[-1]:g} Hz misses {offset:g} Hz")
    return float(single_sideband(log_interpolate(offset, offsets, density)))


def shares(output, total, frequency, offset):
    """Each source's part of the output phase noise at one offset, in percent."""
    axis = np.log(np.asarray(frequency, dtype=float))
    whole = np.interp(np.log(offset), axis, total)
    if not axis[0] <= np.log(offset) <= axis[-1] or whole <= 0:
        fail(f"no output phase noise at {offset:g} Hz")
    return {name: 100 * float(np.interp(np.log(offset), axis, output[name]) / whole) for name in SOURCES}


def write_phase_noise(path, frequency, free, output, total):
    """One line an offset: offset in Hz, then dBc/Hz of the free oscillator,
    of each source at the loop output in the order of SOURCES, and of the total."""
    columns = [np.asarray(frequency, dtype=float), single_sideband(free)]
    columns += [single_sideband(output[name]) for name in SOURCES]
    columns.append(single_sideband(total))
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter estimate of the Tinmere loop")
    parser.add_argument("--loop", required=True)
    parser.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)

    loop = read_loop(arguments.loop)
    header, netlist, corner, vdd = environment()
    check_devices(netlist)
    os.makedirs(arguments.work, exist_ok=True)
    work = os.path.abspath(arguments.work)
    carrier = loop["fref_hz"] * loop["divide"]

    def note(message):
        print(f"noise_budget {corner}: {message}", flush=True)

    note("estimate from .noise at frozen bias points and a kicked transient, "
         "not a periodic noise analysis")
    high, margin = crossover(loop)
    note(f"fitted loop crosses unity at {high / 1e6:.2f} MHz with {margin:.1f} degrees of margin")

    isf = oscillator_runs(work, header, netlist, loop, vdd)
    note(f"oscillator at band {loop['band']} and {loop['vctrl_v']:.4f} V runs at "
         f"{isf['frequency'] / 1e9:.4f} GHz with {isf['amplitude']:.3f} V differential peak")
    note(f"impulse sensitivity from {len(isf['samples'])} kicks of {KICK_CHARGE * 1e15:g} fC, "
         f"fit residual {100 * isf['residual']:.1f} percent")
    sensitivity = fourier_eval(isf["coefficients"], isf["bias_phase"])

    offsets, near, low = oscillator_noise(work, header, netlist, loop, vdd, isf)
    grid = band_grid()
    osc_total, osc_devices = oscillator_density(sensitivity, near, low, offsets)

    pump_frequency, pump_density, _ = pump_noise(work, header, netlist, loop, vdd)
    duty = loop["overlap_s"] * loop["fref_hz"]
    filter_frequency, filter_density, _ = filter_noise(work, header, netlist, loop, vdd)

    sources = {
        "osc": log_interpolate(grid, offsets, osc_total),
        "pump": duty * log_interpolate(grid, pump_frequency, pump_density),
        "filter": log_interpolate(grid, filter_frequency, filter_density),
        "ref": np.full_like(grid, floor_density(REFERENCE_FLOOR_DBC)),
        "divider": np.full_like(grid, floor_density(DIVIDER_FLOOR_DBC)),
    }
    output, total, figures = budget(loop, sources, grid)

    suppression = transfers(loop, grid)["oscillator"]
    ranked = sorted(osc_devices, key=lambda name: -integrate(
        grid, log_interpolate(grid, offsets, osc_devices[name]) * suppression))
    note("largest oscillator sources: " + ", ".join(ranked[:4]))
    for offset in (1e5, 1e6, 1e7):
        index = np.argmin(np.abs(grid - offset))
        note(f"at {offset / 1e6:g} MHz the free oscillator reads "
             f"{10 * np.log10(sources['osc'][index] / 2):.1f} dBc/Hz and the loop output "
             f"{10 * np.log10(total[index] / 2):.1f} dBc/Hz")
    note(f"reference floor {REFERENCE_FLOOR_DBC:g} dBc/Hz and divider with PFD floor "
         f"{DIVIDER_FLOOR_DBC:g} dBc/Hz are assumptions; pump noise is scaled by the "
         f"overlap duty {duty:.4f}")

    parts = shares(output, total, grid, 1e6)
    note("shares of the output phase noise at 1 MHz: " + ", ".join(
        f"{name} {parts[name]:.1f} percent" for name in SOURCES))
    write_phase_noise(os.path.join(work, PHASE_NOISE_FILE), grid, sources["osc"], output, total)

    print(f"rj_ps = {figures['total'] * 1e12:.4f}")
    print(f"osc_pn_1mhz_dbc = {free_running(offsets, osc_total, 1e6):.2f}")
    print(f"rj_osc_fs = {figures['osc'] * 1e15:.2f}")
    print(f"rj_pump_fs = {figures['pump'] * 1e15:.2f}")
    print(f"rj_filter_fs = {figures['filter'] * 1e15:.2f}")
    print(f"rj_ref_fs = {figures['ref'] * 1e15:.2f}")
    print(f"rj_divider_fs = {figures['divider'] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        sys.exit(1)
