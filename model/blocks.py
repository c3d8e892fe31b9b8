"""Block parameters of the model, simulated on transistors at the corner and sample being judged."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHAIN_DECK = ROOT / "benches" / "model_chain.sp"
CELL_DECK = ROOT / "benches" / "model_cell.sp"
TONE_DECK = ROOT / "benches" / "model_tone.sp"
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
LAW_DECK = ROOT / "benches" / "law.sp"
RSSI = ROOT / "ip" / "rssi.spice"
DETECTOR_BLOCKS = {"fwr": ROOT / "ip" / "fwr.spice", "stage": ROOT / "ip" / "stage.spice"}
SENSED_RSSI = "rssi_sensed.spice"

CARRIER_HZ = 10.7e6
CARRIER_PEAKS_V = [float(peak) for peak in numpy.geomspace(0.3e-3, 0.4, 20)]

# carrier peaks at a loaded cell's input, each held six periods, of which the last four are read;
# the first hold reads the detector at rest, and the last peaks are those of the limited taps
TONE_PEAKS_V = [0.0, 0.005, 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.13, 0.17, 0.22, 0.3, 0.45, 0.6, 0.8, 1.0]
TONE_HOLD_PERIODS = 6
TONE_READ_PERIODS = 4

# carrier averaging window of the blocks deck: three periods to settle, four to average
CARRIER_FROM_S = 3 / CARRIER_HZ
CARRIER_TO_S = 7 / CARRIER_HZ

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice reports most failures in the log and still exits 0
FAILURES = [
    (re.compile(r"transient op", re.IGNORECASE), "the operating point failed and fell back to a transient one"),
    (re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE), "ngspice reported an error"),
    (re.compile(r"simulation\(s\) aborted"), "an analysis was aborted"),
    (re.compile(r"timestep too small", re.IGNORECASE), "the transient stopped on a too small time step"),
    (re.compile(r"warning from checkvalid"), "a vector was missing"),
    (re.compile(r"^\s*fatal\b", re.IGNORECASE | re.MULTILINE), "ngspice stopped"),
]


class SimulationError(Exception):
    pass


def run_ngspice(folder, name, deck):
    """Run one deck in folder and return its log, raising SimulationError on any sign of failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    check_log(text, log_path, status)
    return text


def check_log(text, source, status=0):
    if status != 0:
        raise SimulationError(f"{source}: ngspice exited with status {status}")
    for pattern, meaning in FAILURES:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
            raise SimulationError(f"{source}: {meaning}: {line!r}")


def parse_points(text, source):
    """Lines `point GROUP x y ...` of a log, as {group: [row of floats, ...]} in printed order."""
    groups = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "point":
            continue
        if len(words) < 3:
            raise SimulationError(f"{source}:{number}: point line without values: {line.strip()!r}")
        try:
            row = [float(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"{source}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{source}:{number}: not finite in {line.strip()!r}")
        groups.setdefault(words[1], []).append(row)
    return groups


def group(points, name, width, source, count=None):
    """The rows of one group, each of width values, checked for presence and shape."""
    rows = points.get(name)
    if not rows:
        raise SimulationError(f"{source}: no '{name}' points")
    for row in rows:
        if len(row) != width:
            raise SimulationError(f"{source}: a '{name}' point has {len(row)} values, not {width}")
    if count is not None and len(rows) != count:
        raise SimulationError(f"{source}: {len(rows)} '{name}' points, not {count}")
    return numpy.array(rows)


def cell_pole_hz(gain, carrier_gain):
    """Pole of a single-pole cell from its low-frequency gain and its gain at the carrier."""
    ratio = gain / carrier_gain
    if ratio <= 1:
        raise SimulationError(f"the cell gains {carrier_gain:.4g} at the carrier against {gain:.4g} at 1 kHz")
    return CARRIER_HZ / math.sqrt(ratio ** 2 - 1)


def fit_two_poles(freq_hz, response, floor=0.1):
    """Two real poles (Hz, ascending) of K / ((1 + s/p1)(1 + s/p2)) fitted to a response.

    Each point counts by its relative error, and points below floor times the low-frequency
    magnitude are left out, since the follower and the fold loop add poles there. The search runs
    over pole pairs on a log grid and refines around the best pair; the gain K is fitted in closed
    form for each pair.
    """
    freq_hz = numpy.asarray(freq_hz, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    magnitude = numpy.abs(response)
    chosen = magnitude >= floor * magnitude[0]
    if chosen.sum() < 4:
        raise SimulationError("too few points above the floor to fit two poles")
    freq_hz, response = freq_hz[chosen], response[chosen]
    low, high = math.log10(freq_hz[0]) - 1, math.log10(freq_hz[-1]) + 2

    def error(first, second):
        shape = 1 / ((1 + 1j * freq_hz[None, None, :] / first[:, :, None])
                     * (1 + 1j * freq_hz[None, None, :] / second[:, :, None]))
        ratio = response[None, None, :] / shape
        gain = numpy.mean(ratio.real, axis=2)
        return numpy.sum(numpy.abs(ratio / gain[:, :, None] - 1) ** 2, axis=2)

    centre, span = ((low + high) / 2, (low + high) / 2), (high - low) / 2
    for _ in range(6):
        first = numpy.linspace(centre[0] - span, centre[0] + span, 81)
        second = numpy.linspace(centre[1] - span, centre[1] + span, 81)
        grid_first, grid_second = numpy.meshgrid(10 ** first, 10 ** second, indexing="ij")
        errors = error(grid_first, grid_second)
        i, j = numpy.unravel_index(numpy.argmin(errors), errors.shape)
        centre, span = (first[i], second[j]), span / 8
    return sorted([float(10 ** centre[0]), float(10 ** centre[1])])


def fit_second_order(freq_hz, response, floor=0.1):
    """Natural frequency (Hz) and Q of K / (1 + s/(w0 Q) + (s/w0)^2), fitted linearly in 1/H."""
    freq_hz = numpy.asarray(freq_hz, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    magnitude = numpy.abs(response)
    chosen = magnitude >= floor * magnitude[0]
    scale = freq_hz[chosen] / 1e6
    inverse = 1 / response[chosen]
    weight = magnitude[chosen] / magnitude[0]
    zeros = numpy.zeros_like(scale)
    rows = numpy.vstack([numpy.column_stack([numpy.ones_like(scale), zeros, -scale ** 2]),
                         numpy.column_stack([zeros, scale, zeros])])
    weights = numpy.concatenate([weight, weight])
    targets = numpy.concatenate([inverse.real, inverse.imag])
    c0, c1, c2 = numpy.linalg.lstsq(rows * weights[:, None], targets * weights, rcond=None)[0]
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise SimulationError(f"the response fits no second-order low pass (1/H = {c0:.4g} + {c1:.4g} jf + {c2:.4g} (jf)^2, f in MHz)")
    return 1e6 * math.sqrt(c0 / c2), math.sqrt(c0 * c2) / c1


def corner_from_environment():
    seed = os.environ.get("SIGNOFF_SEED", "")

    def number(name):
        value = os.environ.get(name, "")
        return float(value) if value else None

    return {"name": os.environ.get("SIGNOFF_CORNER"), "process": os.environ.get("SIGNOFF_PROCESS"),
            "vdd": number("SIGNOFF_VDD"), "temp": number("SIGNOFF_TEMP"),
            "seed": int(seed) if seed else None}


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise SimulationError(f"{template}: no @{key}@ placeholder")
        text = text.replace(f"@{key}@", value)
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{template}: {left[0]} left unfilled")
    return text


def subckt_ports(path, name):
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SimulationError(f"{path}: no subcircuit {name}")


def sensed_rssi(text, ports, source="rssi"):
    """The rssi netlist with 0 V sources between the summing wire and each detector's iout, and at the inputs on t0.

    Instances keep their order, so that under mismatch every device draws what it draws in the
    law bench; a voltage source draws nothing. Detector k is the k-th instance, in netlist order,
    of a block named in ports (block name to its port names). Every such instance on t0 (det0 and
    cell 1) takes t0 through vdrivep and vdriven, which can then put a dc difference on both."""
    lines = text.splitlines()
    inside, detectors, driven, rewritten = False, 0, 0, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == [".subckt", "rssi"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        block = words[-1] if words else ""
        if not (inside and words and words[0][0].lower() == "x" and block in ports):
            rewritten.append(line)
            continue
        if number < len(lines) and lines[number].lstrip().startswith("+"):
            raise SimulationError(f"{source}:{number}: a detector instance continued on the next line")
        nodes = words[1:-1]
        if len(nodes) != len(ports[block]):
            raise SimulationError(f"{source}:{number}: {words[0]} has {len(nodes)} nodes, {block} has {len(ports[block])} ports")
        named = dict(zip(ports[block], range(len(nodes))))
        if nodes[named["iout"]] != "isum":
            raise SimulationError(f"{source}:{number}: {words[0]} does not put its iout on isum")
        nodes[named["iout"]] = f"isum{detectors}"
        if (nodes[named["inp"]], nodes[named["inn"]]) == ("t0p", "t0n"):
            if driven == 0:
                rewritten += ["vdrivep t0pdrive t0p 0", "vdriven t0ndrive t0n 0"]
            nodes[named["inp"]], nodes[named["inn"]] = "t0pdrive", "t0ndrive"
            driven += 1
        rewritten.append(" ".join([words[0]] + nodes + [block]))
        rewritten.append(f"vsense{detectors} isum isum{detectors} 0")
        detectors += 1
    if detectors != 6:
        raise SimulationError(f"{source}: {detectors} detectors on isum, not 6")
    if driven != 2:
        raise SimulationError(f"{source}: {driven} detector blocks on t0, not det0 and cell 1")
    return "\n".join(rewritten) + "\n"


def write_sensed_rssi(folder):
    ports = {block: subckt_ports(path, block) for block, path in DETECTOR_BLOCKS.items()}
    path = pathlib.Path(folder) / SENSED_RSSI
    path.write_text(sensed_rssi(RSSI.read_text(), ports, RSSI))
    return path


def chain_deck(header, netlist, rssi):
    return fill(CHAIN_DECK, {"HEADER": str(header), "NETLIST": str(netlist), "RSSI": str(rssi)})


def cell_deck(header, netlist, bench):
    values = {"HEADER": str(header), "NETLIST": str(netlist)}
    values.update({key.upper(): f"{bench[key]:.10g}" for key in ["nbl", "nbd", "cell_cm", "isum"]})
    return fill(CELL_DECK, values)


def tone_envelope():
    """pwl points of the tone deck's envelope: each peak held TONE_HOLD_PERIODS, with 1 ns edges."""
    hold = TONE_HOLD_PERIODS / CARRIER_HZ
    points = []
    for index, peak in enumerate(TONE_PEAKS_V):
        start = index * hold
        points += [(start + (1e-9 if index else 0.0), peak), (start + hold, peak)]
    return points


def tone_deck(header, netlist, bench):
    points = tone_envelope()
    values = {"HEADER": str(header), "NETLIST": str(netlist), "HOLD": f"{TONE_HOLD_PERIODS / CARRIER_HZ:.6g}",
              "ENVELOPE": " ".join(f"{time_s:.9g} {peak:.6g}" for time_s, peak in points),
              "STOP": f"{points[-1][0]:.9g}"}
    values.update({key.upper(): f"{bench[key]:.10g}" for key in ["nbl", "nbd", "cell_cm", "isum"]})
    return fill(TONE_DECK, values)


def read_tone(text, source):
    """Fundamentals at the carrier of a loaded cell's input and output, and the mean current of the
    stage's own detector, one set a held peak after the first, which gives the detector's rest."""
    points = parse_points(text, source)
    group(points, "end", 1, source, 1)
    rows = group(points, "cell_tone", 4, source)
    hold = TONE_HOLD_PERIODS / CARRIER_HZ
    read = TONE_READ_PERIODS / CARRIER_HZ
    inputs, outputs, currents = [], [], []
    for index, peak in enumerate(TONE_PEAKS_V):
        end = (index + 1) * hold
        chosen = rows[(rows[:, 0] >= end - read - 2e-9) & (rows[:, 0] <= end + 1e-12)]
        whole = chosen[chosen[:, 0] > end - read]

        # ngspice's branch current flows from the held node into the detector, so the sunk current is its negative
        current = -float(numpy.mean(whole[:, 3]))
        if index == 0:
            if numpy.max(numpy.abs(chosen[:, 1])) > 1e-6:
                raise SimulationError(f"{source}: the input is not at rest in the first hold")
            rest = current
            continue
        fundamental = carrier_fundamental(chosen[:, 0], chosen[:, 1:3], CARRIER_HZ)
        if not math.isclose(abs(fundamental[0]), peak, rel_tol=0.02):
            raise SimulationError(f"{source}: the input at the carrier reads {abs(fundamental[0]):.4g} V, not {peak:g} V")
        inputs.append(float(abs(fundamental[0])))
        outputs.append(float(abs(fundamental[1])))
        currents.append(current)
    return {"input_peak_v": inputs, "output_peak_v": outputs, "detector_rest_a": rest, "detector_a": currents}


def blocks_deck(header, netlist, bench):
    detectors, measures = [], []
    for k, peak in enumerate(CARRIER_PEAKS_V, 1):
        detectors += [f"vcarrier{k} carrier{k}p tapcm dc 0 sin(0 {peak / 2:.6g} 10.7meg)",
                      f"ecarrier{k} carrier{k}n tapcm carrier{k}p tapcm -1",
                      f"xcarrier{k} vdd 0 carrier{k}p carrier{k}n carrier{k}sum nbd fwr",
                      f"vcarriersum{k} carrier{k}sum held 0"]
        measures += [f"meas tran carrier{k} avg vcarriersum{k}#branch from={CARRIER_FROM_S:.7g} to={CARRIER_TO_S:.7g}",
                     f'echo "point carrier {peak:.6g} $&carrier{k}"']
    values = {"HEADER": str(header), "NETLIST": str(netlist),
              "CARRIER_DETECTORS": "\n".join(detectors), "CARRIER_MEASURES": "\n".join(measures)}
    values.update({key.upper(): f"{bench[key]:.10g}" for key in ["nbd", "nbx", "input_cm", "tap_cm", "isum"]})
    return fill(BLOCKS_DECK, values)


def tap_table(rows, source, name):
    """Columns (frequency, values a tap) of a group printed as `point NAME tap f value...`."""
    freq_hz = rows[rows[:, 0] == 0, 1]
    tables = []
    for tap in range(6):
        chosen = rows[rows[:, 0] == tap]
        if len(chosen) != len(freq_hz) or not numpy.allclose(chosen[:, 1], freq_hz):
            raise SimulationError(f"{source}: the {name} points of tap {tap} are not on tap 0's grid")
        tables.append(chosen[:, 2:])
    return freq_hz, tables


def carrier_fundamental(time_s, values, frequency_hz, harmonics=7):
    """Complex amplitude of the fundamental of each column, fitted with its mean and harmonics by least squares.

    The transient's own time points are used as they are, so the window must hold whole periods,
    at least four."""
    time_s = numpy.asarray(time_s, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if len(time_s) < 8 * harmonics or numpy.any(numpy.diff(time_s) <= 0):
        raise SimulationError("a carrier record needs rising time points, enough for its harmonics")
    periods = (time_s[-1] - time_s[0]) * frequency_hz
    if periods < 3.999:
        raise SimulationError(f"a carrier record spans {periods:.3g} periods, fewer than four")
    whole = time_s <= time_s[0] + math.floor(periods + 1e-3) / frequency_hz * (1 + 1e-9)
    time_s, values = time_s[whole], values[whole]
    angle = 2 * math.pi * frequency_hz * (time_s - time_s[0])
    columns = [numpy.ones_like(angle)]
    for harmonic in range(1, harmonics + 1):
        columns += [numpy.cos(harmonic * angle), numpy.sin(harmonic * angle)]
    fit = numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)[0]
    return fit[1] - 1j * fit[2]


def carrier_response(freq_hz, response, frequency_hz=CARRIER_HZ):
    """A tap response at the carrier, its gain and unwrapped phase interpolated as the model does."""
    gain = numpy.interp(frequency_hz, freq_hz, numpy.abs(response))
    phase = numpy.interp(frequency_hz, freq_hz, numpy.unwrap(numpy.angle(response)))
    return gain * numpy.exp(1j * phase)


def read_sample(points, source, responses, freq_hz):
    """Each detector's rest and limited currents, cell 1's carrier gain and the loop's feedback, read inside the chain.

    At rest the offset loop's residual output at the carrier lifts t1 (.ac: t1 = A t0 + F t5, t5 = G t1).
    At 2 mV rms t1 is linear and t5 limited, so the transient's fundamentals give a second equation, and
    both cell 1's own gain A and the loop's feedback F follow."""
    rest = group(points, "sense_rest", 2, source, 6)
    if list(rest[:, 0]) != list(range(6)):
        raise SimulationError(f"{source}: the sense_rest points are not detectors 0 to 5 in order")
    taps = group(points, "limited_taps", 7, source, 2)
    limited = group(points, "limited", 3, source, 12)
    if list(taps[:, 0]) != [1, -1] or list(limited[:, 0]) != [1] * 6 + [-1] * 6 \
            or list(limited[:, 1]) != list(range(6)) * 2:
        raise SimulationError(f"{source}: the limited points are not both polarities of detectors 0 to 5 in order")
    currents = limited[:, 2].reshape(2, 6)
    if numpy.any(rest[:, 1] <= 0) or numpy.any(currents.mean(axis=0) <= rest[:, 1]):
        raise SimulationError(f"{source}: a detector's current at rest is not positive or not under its limited current")
    if numpy.any(taps[0, 1:] <= 0) or numpy.any(taps[1, 1:] >= 0):
        raise SimulationError(f"{source}: the taps do not take the drive's polarity when limited")

    small = group(points, "small", 4, source)
    t0, t1, t5 = carrier_fundamental(small[:, 0], small[:, 1:], CARRIER_HZ)
    closed = carrier_response(freq_hz, responses[1]) / carrier_response(freq_hz, responses[0])
    onward = carrier_response(freq_hz, responses[5]) / carrier_response(freq_hz, responses[1])
    denominator = t5 - closed * onward * t0
    if abs(t0) == 0 or abs(denominator) == 0:
        raise SimulationError(f"{source}: the 2 mV transient gives no carrier at t0 or no limiting at t5")
    feedback = (t1 - closed * t0) / denominator
    gain = closed * (1 - feedback * onward)
    return {"detector_rest_a": list(rest[:, 1]), "detector_limited_v": taps[:, 1:].tolist(),
            "detector_limited_a": currents.tolist(),
            "small_level_vrms": group(points, "small_level", 1, source, 1)[0][0],
            "t0_carrier_v": [t0.real, t0.imag], "t1_carrier_v": [t1.real, t1.imag], "t5_carrier_v": [t5.real, t5.imag],
            "cell1_carrier_gain": abs(gain), "cell1_carrier_phase_deg": math.degrees(math.atan2(gain.imag, gain.real)),
            "loop_feedback": [feedback.real, feedback.imag]}


def read_chain(text, source):
    """Chain figures at rest, and the bench values that the blocks deck takes from them."""
    points = parse_points(text, source)
    group(points, "end", 1, source, 1)

    rest = group(points, "rest", 3, source, 6)
    if list(rest[:, 0]) != list(range(6)):
        raise SimulationError(f"{source}: the rest points are not taps 0 to 5 in order")
    isum_v, out_v = group(points, "rest_sum", 2, source, 1)[0]
    nbl, nbd, nbx = group(points, "rest_bias", 3, source, 1)[0]
    common = rest[:, 2]
    chain = {"tap_offset_v": list(rest[:, 1]), "tap_common_v": list(common),
             "isum_v": isum_v, "out_v": out_v}

    freq_hz, tables = tap_table(group(points, "chain_ac", 4, source), source, "chain_ac")
    responses = [table[:, 0] + 1j * table[:, 1] for table in tables]
    chain_ac = {"freq_hz": list(freq_hz), "tap_gain": [list(numpy.abs(h)) for h in responses],
                "tap_phase_deg": [list(numpy.degrees(numpy.unwrap(numpy.angle(h)))) for h in responses]}

    noise_freq, tables = tap_table(group(points, "noise", 3, source), source, "noise")
    noise = {"freq_hz": list(noise_freq), "tap_density_v": [list(table[:, 0]) for table in tables]}
    sample = read_sample(points, source, responses, freq_hz)

    # t1 carries the correction pair's current, so t3 stands for the taps
    bench = {"nbl": nbl, "nbd": nbd, "nbx": nbx, "input_cm": common[0], "cell_cm": common[1],
             "tap_cm": common[3], "isum": isum_v}
    return {"chain": chain, "chain_ac": chain_ac, "noise": noise, "sample": sample}, bench


def average_ramps(rows, source, grid_points=481):
    """The dc law from a ramp up and back down, on one grid, the two ramps averaged."""
    rows = rows[numpy.argsort(rows[:, 0])]
    slope = numpy.gradient(rows[:, 1], rows[:, 0])
    steep = 0.5 * numpy.abs(slope).max()
    laws = []
    for chosen in [rows[slope > steep], rows[slope < -steep]]:
        order = numpy.argsort(chosen[:, 1])
        if len(chosen) < 10 or numpy.any(numpy.diff(chosen[order, 1]) <= 0):
            raise SimulationError(f"{source}: a cell ramp is too short or not monotonic")
        laws.append(chosen[order][:, 1:])
    low = max(law[0, 0] for law in laws)
    high = min(law[-1, 0] for law in laws)
    grid = numpy.linspace(low, high, grid_points)
    outputs = [numpy.interp(grid, law[:, 0], law[:, 1]) for law in laws]
    return grid, (outputs[0] + outputs[1]) / 2


def read_cell(text, source):
    """Dc law, gain at 1 kHz, and response at the carrier of a loaded cell, from the cell deck's log."""
    points = parse_points(text, source)
    group(points, "end", 1, source, 1)
    input_v, output_v = average_ramps(group(points, "cell_ramp", 3, source), source)
    cell_ac = group(points, "cell_ac", 3, source)
    if not math.isclose(cell_ac[0, 0], 1e3, rel_tol=1e-6):
        raise SimulationError(f"{source}: the cell response starts at {cell_ac[0, 0]:.6g} Hz, not 1 kHz")
    gain = abs(complex(cell_ac[0, 1], cell_ac[0, 2]))
    carrier = complex(*group(points, "cell_carrier", 2, source, 1)[0])
    return {"input_v": list(input_v), "output_v": list(output_v), "gain": gain, "carrier_gain": abs(carrier),
            "carrier_phase_deg": math.degrees(math.atan2(carrier.imag, carrier.real)),
            "pole_hz": cell_pole_hz(gain, abs(carrier))}


def read_blocks(text, source):
    """Detector and filter laws from the log of the blocks deck."""
    points = parse_points(text, source)
    group(points, "end", 1, source, 1)

    # ngspice's branch current of a held source flows into the detector, so the sunk current is its negative
    detector_dc = group(points, "detector_dc", 3, source)
    carrier_law = group(points, "carrier", 2, source, len(CARRIER_PEAKS_V))
    detector = {"input": {"input_v": list(detector_dc[:, 0]), "current_a": list(-detector_dc[:, 1])},
                "tap": {"input_v": list(detector_dc[:, 0]), "current_a": list(-detector_dc[:, 2])},
                "carrier": {"peak_v": list(carrier_law[:, 0]), "current_a": list(-carrier_law[:, 1])}}

    # the test source and the idle detectors both sink from the sum node, and their zero-volt
    # sources see that current flowing in
    filter_dc = group(points, "filter_dc", 3, source)
    filter_ac = group(points, "filter_ac", 3, source)
    response = filter_ac[:, 1] + 1j * filter_ac[:, 2]
    natural_hz, quality = fit_second_order(filter_ac[:, 0], response)
    filter_ = {"current_a": list(filter_dc[:, 0] + filter_dc[:, 1]), "out_v": list(filter_dc[:, 2]),
               "poles_hz": fit_two_poles(filter_ac[:, 0], response), "natural_hz": natural_hz, "q": quality}
    return {"detector": detector, "filter": filter_}


def as_plain(value):
    if isinstance(value, dict):
        return {key: as_plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [as_plain(item) for item in value]
    if isinstance(value, numpy.generic):
        return value.item()
    return value


def nominal_header(folder, header):
    """The corner's header with mismatch switched off.

    A lone block instance draws its own mismatch, not that of the chain's sample, so the blocks
    are simulated at the corner without mismatch, biased from the sample's own bias nets. The
    sample enters through the chain: its rest point, its taps' gains and its noise."""
    text = pathlib.Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=[01]\s*$", text, flags=re.M):
        raise SimulationError(f"{header}: no '.param MC_MM_SWITCH' line to switch mismatch off")
    nominal = pathlib.Path(folder) / "header_nominal.spice"
    nominal.write_text(re.sub(r"^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text, flags=re.M))
    return nominal


def simulate_blocks(folder, header, netlist):
    """Simulate every block parameter into folder and return the set, also written to folder/blocks.json."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = run_ngspice(folder, "chain", chain_deck(header, netlist, write_sensed_rssi(folder)))
    chain, bench = read_chain(text, folder / "chain.log")
    nominal = nominal_header(folder, header)
    cell = read_cell(run_ngspice(folder, "cell", cell_deck(nominal, netlist, bench)), folder / "cell.log")
    cell["tone"] = read_tone(run_ngspice(folder, "tone", tone_deck(nominal, netlist, bench)), folder / "tone.log")
    text = run_ngspice(folder, "blocks", blocks_deck(nominal, netlist, bench))
    parameters = {"corner": corner_from_environment(), "carrier_hz": CARRIER_HZ}
    parameters.update(chain)
    parameters["cell"] = cell
    parameters.update(read_blocks(text, folder / "blocks.log"))
    parameters = as_plain(parameters)
    (folder / "blocks.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def law_grid():
    """The levels of the law bench's sweep, as written in its foreach line."""
    for line in LAW_DECK.read_text().splitlines():
        words = line.split()
        if words[:2] == ["foreach", "lvl"]:
            return [float(word) for word in words[2:]]
    raise SimulationError(f"{LAW_DECK}: no 'foreach lvl' line")


def law_deck(header, netlist):
    lines = LAW_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {RSSI}"] + body) + "\n"


def read_law(text, source, grid):
    rows = group(parse_points(text, source), "law", 2, source)
    readings = {}
    for level, reading in rows:
        readings[level] = reading
    missing = [level for level in grid if not any(math.isclose(level, found, rel_tol=1e-6) for found in readings)]
    if missing:
        raise SimulationError(f"{source}: no law point at {', '.join(f'{level:g}' for level in missing)} V rms")
    if len(rows) != len(grid):
        raise SimulationError(f"{source}: {len(rows)} law points against {len(grid)} levels")
    return {"level_vrms": [float(level) for level in rows[:, 0]], "reading_v": [float(value) for value in rows[:, 1]]}


def simulate_law(folder, header, netlist):
    """The transistor law on the law bench's own grid, from the law bench's deck body."""
    folder = pathlib.Path(folder)
    text = run_ngspice(folder, "law", law_deck(header, netlist))
    return read_law(text, folder / "law.log", law_grid())


def main():
    parser = argparse.ArgumentParser(description="simulate the model's block parameters into $SIGNOFF_DIR")
    parser.add_argument("--law", action="store_true", help="also run the law bench's deck")
    options = parser.parse_args()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"blocks: {missing} is not set", file=sys.stderr)
        return 1
    try:
        start = time.monotonic()
        parameters = simulate_blocks(folder, header, netlist)
        blocks_s = time.monotonic() - start
        if options.law:
            start = time.monotonic()
            law = simulate_law(folder, header, netlist)
            law_s = time.monotonic() - start
    except SimulationError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    chain, cell, filter_ = parameters["chain"], parameters["cell"], parameters["filter"]
    detector = parameters["detector"]
    idle = numpy.interp(0.0, detector["tap"]["input_v"], detector["tap"]["current_a"])
    figures = {
        "cell_gain": cell["gain"],
        "cell_carrier_gain": cell["carrier_gain"],
        "pole_mhz": cell["pole_hz"] / 1e6,
        "out_rest_v": chain["out_v"],
        "isum_rest_v": chain["isum_v"],
        "t1_offset_mv": chain["tap_offset_v"][1] * 1e3,
        "t5_offset_mv": chain["tap_offset_v"][5] * 1e3,
        "detector_idle_ua": idle * 1e6,
        "detector_full_ua": (max(detector["tap"]["current_a"]) - idle) * 1e6,
        "filter_pole1_mhz": filter_["poles_hz"][0] / 1e6,
        "filter_pole2_mhz": filter_["poles_hz"][1] / 1e6,
        "filter_natural_mhz": filter_["natural_hz"] / 1e6,
        "filter_q": filter_["q"],
        "blocks_s": blocks_s,
    }
    if options.law:
        figures["law_100u_v"] = law["reading_v"][0]
        figures["law_100m_v"] = law["reading_v"][-1]
        figures["law_s"] = law_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
