# ----------------------------------------------------------------------------
# measure.py : bench figures from run logs, and extracted capacitances
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from collections.abc import Callable, Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HOLD_LIMIT      = 5e-3      # held CMFB net against the transient, V
SETTLE_LIMIT    = 1e-3      # output common-mode drift over the deck's drift window, V
SYMMETRY_LIMIT  = 0.05      # a coupling part's difference between the halves, fF


class MeasureError(ValueError):
    """A bench output that is missing, garbled or out of its bench's own bounds."""


# ============================================================================
# Raw lines of a run log
# ============================================================================

def read_raw(text: str) -> dict[str, list[list[float | str]]]:
    """Lines 'raw NAME VALUE ...' of a run log, each VALUE a number unless it is a word.

    A number that does not parse, or that is nan or infinite, is refused, so
    a measurement that ngspice could not make never reaches a figure.
    """
    found: dict[str, list[list[float | str]]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "raw":
            continue
        if len(words) < 3:
            raise MeasureError(f"line {number}: raw line without a value: {line!r}")
        values: list[float | str] = []
        for word in words[2:]:
            if word[0].isalpha() or word[0] == "_":
                values.append(word)
                continue
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"line {number}: unreadable number {word!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"line {number}: {words[1]} is {word}")
            values.append(value)
        found.setdefault(words[1], []).append(values)
    return found


def scalar(raw: dict[str, list[list[float | str]]], name: str) -> float:
    entries = raw.get(name)
    if not entries:
        raise MeasureError(f"no raw value {name}")
    if len(entries) != 1 or len(entries[0]) != 1 or isinstance(entries[0][0], str):
        raise MeasureError(f"raw value {name} is not one number: {entries}")
    return float(entries[0][0])


# ============================================================================
# CMFB hold
# ============================================================================

def hold_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """Check that the held CMFB net matches the clocked transient, which has settled."""
    ctrl_tran, ctrl_hold = scalar(raw, "ctrl_tran"), scalar(raw, "ctrl_hold")
    ocm_tran, ocm_early = scalar(raw, "ocm_tran"), scalar(raw, "ocm_early")
    if abs(ctrl_hold - ctrl_tran) > HOLD_LIMIT:
        raise MeasureError(f"held CMFB net {ctrl_hold:.4f} V differs from the transient's "
                           f"{ctrl_tran:.4f} V by more than {HOLD_LIMIT * 1e3:g} mV")
    if abs(ocm_tran - ocm_early) > SETTLE_LIMIT:
        raise MeasureError(f"output common mode still moves {1e3 * (ocm_tran - ocm_early):.2f} "
                           f"mV over the drift window, more than {SETTLE_LIMIT * 1e3:g} mV")
    # the supply source's current flows into its positive node, so it reads negative
    return {"hold_mv": 1e3 * (ctrl_hold - ctrl_tran), "ocm_v": ocm_tran,
            "idd_ua": -1e6 * scalar(raw, "idd")}


# ============================================================================
# ota_dc
# ============================================================================

def swing_reached(steps: list[tuple[float, float]], floor: float) -> float:
    """Largest |output difference| of the steps, taken outward from the first, whose
    gain stays at or above floor; 0 when the first already falls below."""
    reached = 0.0
    for target, gain in steps:
        if gain < floor:
            break
        reached = abs(target)
    return reached


def signal_devices(raw: dict[str, list[list[float | str]]]) -> dict[str, dict[str, float]]:
    """Operating point of each signal-path role, scaled to the devices it stands for."""
    keys = ("gm", "gds", "gmbs", "cdd", "css")
    found: dict[str, dict[str, float]] = {}
    for line in raw.get("opdev", []):
        if len(line) != 2 + len(keys) or any(isinstance(value, str) for value in line[1:]):
            raise MeasureError(f"garbled opdev line {line}")
        role, count = str(line[0]), float(line[1])
        if role in found:
            raise MeasureError(f"two opdev lines for {role}")
        found[role] = {key: count * float(value) for key, value in zip(keys, line[2:])}
    missing = {"pair", "source", "pcascode", "ncascode", "sink", "sinkc"} - set(found)
    for prefix in ("", "p"):
        boost = {prefix + role for role in ("shifter", "feed", "amplifier", "load")}
        if boost & set(found):
            missing |= boost - set(found)
    if missing:
        raise MeasureError(f"no opdev line for {', '.join(sorted(missing))}")
    return found


def boost_gain(devices: dict[str, dict[str, float]], prefix: str = "") -> tuple[float, float]:
    """Gain from the sink node to the boosted cascode gate, and the conductance
    that the diode adds at the sink node.

    The diode from Y onto the sink node and its feed set Y against the sink
    node; the common-source stage then inverts Y onto the gate.
    """
    diode, feed = devices[prefix + "shifter"], devices[prefix + "feed"]
    amplifier, load = devices[prefix + "amplifier"], devices[prefix + "load"]
    conduct = diode["gm"] + diode["gds"]
    lift = (conduct + diode["gmbs"]) / (conduct + feed["gds"])
    gain = lift * amplifier["gm"] / (amplifier["gds"] + load["gds"])
    into_sink = conduct * (lift - 1) - diode["gmbs"]
    return gain, -into_sink


def hand_gain(devices: dict[str, dict[str, float]]) -> tuple[float, float]:
    """Differential gain (dB) and folding-node pole (Hz) from gm, gds and gmbs.

    Each output sees the PMOS cascode over the folding node (source and pair in
    parallel) against the NMOS cascode over both sinks. The pair's current
    reaches the output in the share that the folding node leaves to the
    cascode's source. A boosted cascode's gm counts (1 + A) times, A being
    the boost's gain from the cascode's source node to its gate.
    """
    pair, source, up = devices["pair"], devices["source"], devices["pcascode"]
    down, sink, sinkc = devices["ncascode"], devices["sink"], devices["sinkc"]
    boost, below = 0.0, sink["gds"] + sinkc["gds"]
    if "amplifier" in devices:
        boost, shunt = boost_gain(devices)
        below += shunt
    p_boost, at_fold = 0.0, source["gds"] + pair["gds"]
    if "pamplifier" in devices:
        p_boost, shunt = boost_gain(devices, "p")
        at_fold += shunt
    fold = 1 / at_fold
    r_up_cascode = 1 / up["gds"]
    r_up = r_up_cascode + (1 + (up["gm"] * (1 + p_boost) + up["gmbs"]) * r_up_cascode) * fold
    r_down_cascode = 1 / down["gds"]
    r_down = r_down_cascode + (1 + (down["gm"] * (1 + boost) + down["gmbs"])
                               * r_down_cascode) / below
    output = r_up * r_down / (r_up + r_down)
    into_cascode = r_up_cascode / (1 + (up["gm"] * (1 + p_boost) + up["gmbs"]) * r_up_cascode)
    share = fold / (fold + into_cascode)
    gain = pair["gm"] * share * output
    fold_capacitance = pair["cdd"] + source["cdd"] + up["css"]
    pole = (up["gm"] + up["gmbs"]) / (2 * math.pi * fold_capacitance)
    return 20 * math.log10(gain), pole


def ota_dc_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    figures = hold_figures(raw)
    floor = scalar(raw, "gain_floor")
    vref = scalar(raw, "vref")
    steps = raw.get("swing", [])
    if any(len(step) != 2 or isinstance(step[0], str) or isinstance(step[1], str)
           for step in steps):
        raise MeasureError(f"garbled swing line in {steps}")
    ends = {}
    reached = []
    for sign in (1.0, -1.0):
        side = [(float(step[0]), float(step[1])) for step in steps if float(step[0]) * sign > 0]
        if not side or not math.isclose(side[0][0], sign * vref, abs_tol=1e-6):
            raise MeasureError(f"no swing step at {sign * vref:+g} V")
        ends[sign] = side[0][1]
        reached.append(swing_reached(side, floor))
    ugf = scalar(raw, "ugf")
    beta = feedback_factor(raw)
    figures.update({
        "dc_gain_db": scalar(raw, "gain_vcm"),
        "end_gain_db": min(ends.values()),
        "ugf_mhz": ugf / 1e6,
        "swing_v": min(reached),
        "beta": beta,
        "tau_ns": 1e9 / (2 * math.pi * beta * ugf),
    })
    return figures


def feedback_factor(raw: dict[str, list[list[float | str]]]) -> float:
    """C2 / (C1 + C2 + Cin + wiring), Cin being the capacitance into one input
    under differential drive."""
    cin = scalar(raw, "cin")
    if cin <= 0:
        raise MeasureError(f"input capacitance {cin:g} F is not positive")
    c1, c2 = scalar(raw, "c1_ff") * 1e-15, scalar(raw, "c2_ff") * 1e-15
    return c2 / (c1 + c2 + cin + scalar(raw, "summing_ff") * 1e-15)


# ============================================================================
# loop: Tian's probe
# ============================================================================

def load_wrdata(path: Path, vectors: int, per_vector: int) -> np.ndarray:
    """The rows of an ngspice wrdata file, per_vector columns for each vector
    (the scale, then the real part, and for .ac the imaginary part)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != per_vector * vectors or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"need {per_vector * vectors} columns for {vectors} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def read_wrdata(path: Path, vectors: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Frequency and complex vectors of an ngspice wrdata file of an .ac run."""
    data = load_wrdata(path, vectors, 3)
    frequency = data[:, 0]
    columns = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return frequency, columns


def tian(v_ota: np.ndarray, v_load: np.ndarray, i_probe: np.ndarray,
         injected: float) -> np.ndarray:
    """Loop gain from the two injections of one probe (Middlebrook's combination).

    v_ota and v_load are the voltages either side of the series source under
    voltage injection. i_probe is the current through that source, from the
    load side to the OTA side, under current injection of injected into the
    OTA side.
    """
    with np.errstate(divide="raise", invalid="raise"):
        try:
            tv = -v_ota / v_load
            forward = -i_probe
            ti = -(forward - injected) / forward
            loop: np.ndarray = (tv * ti - 1) / (tv + ti + 2)
            return loop
        except FloatingPointError:
            raise MeasureError("probe voltage or current is zero; the loop is open") from None


def phase_margin(frequency: np.ndarray, loop: np.ndarray) -> tuple[float, float]:
    """Phase margin (deg) and crossover frequency (Hz) of a loop gain T.

    T must be positive and above one at the first frequency, as a negative
    feedback loop is, and must fall through one.
    """
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, "
                           "below one")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {frequency[0]:g} Hz; "
                           "the feedback is positive")
    below = np.nonzero(magnitude <= 0)[0]
    if not below.size:
        raise MeasureError("loop gain stays above one over the whole sweep")
    index = int(below[0])
    left, right = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    crossing = 10 ** (left + share * (right - left))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + at), float(crossing)


def loop_figures(folder: Path) -> dict[str, float]:
    figures: dict[str, float] = {}
    for mode in ("dm", "cm"):
        frequency, (out_p, out_n, load_p, load_n) = read_wrdata(folder / f"loop_{mode}_v.txt", 4)
        frequency_i, (probe_p, probe_n) = read_wrdata(folder / f"loop_{mode}_i.txt", 2)
        if not np.array_equal(frequency, frequency_i):
            raise MeasureError(f"loop_{mode}: the two sweeps have different frequencies")
        if mode == "dm":
            loop = tian(out_p - out_n, load_p - load_n, probe_p - probe_n, 1.0)
        else:
            loop = tian((out_p + out_n) / 2, (load_p + load_n) / 2, probe_p + probe_n, 1.0)
        margin, crossing = phase_margin(frequency, loop)
        figures[f"pm_{mode}_deg"] = margin
        figures[f"fc_{mode}_mhz"] = crossing / 1e6
        figures[f"t0_{mode}_db"] = float(20 * np.log10(abs(loop[0])))
    figures["pm_deg"] = min(figures["pm_dm_deg"], figures["pm_cm_deg"])
    figures["tau_ns"] = 1e9 / (2 * math.pi * figures["fc_dm_mhz"] * 1e6)
    return figures


# ============================================================================
# headroom
# ============================================================================

def headroom_figures(raw: dict[str, list[list[float | str]]],
                     cases: Iterable[str] = ("vcm", "plus", "minus")) -> tuple[dict[str, float],
                                                                              list[str]]:
    """Least Vds - Vdsat of the stacked devices in each case, and the worst devices.

    The deck prints a 'case' line with the output difference, then one
    'margin' line per device. Every case must list the same devices. The
    'opdev' lines of the signal path give the hand calculation of the gain.
    """
    names = list(cases)
    case_lines = raw.get("case", [])
    margins = raw.get("margin", [])
    if len(case_lines) != len(names):
        raise MeasureError(f"{len(case_lines)} cases, need {len(names)}")
    if not margins or len(margins) % len(names):
        raise MeasureError(f"{len(margins)} margin lines for {len(names)} cases")
    size = len(margins) // len(names)
    blocks = [margins[index * size:(index + 1) * size] for index in range(len(names))]
    devices = [str(line[0]) for line in blocks[0]]
    figures: dict[str, float] = {}
    worst: list[str] = []
    for name, block in zip(names, blocks):
        if [str(line[0]) for line in block] != devices:
            raise MeasureError(f"case {name} lists other devices than case {names[0]}")
        values = []
        for line in block:
            if len(line) != 3 or isinstance(line[1], str) or isinstance(line[2], str):
                raise MeasureError(f"garbled margin line {line}")
            values.append((abs(float(line[1])) - abs(float(line[2])), str(line[0])))
        least, device = min(values)
        figures[f"margin_{name}_mv"] = 1e3 * least
        worst.append(f"{name}: {device} {1e3 * least:.0f} mV")
    figures["min_margin_mv"] = min(figures[f"margin_{name}_mv"] for name in names)
    hand_db, pole = hand_gain(signal_devices(raw))
    figures.update({"hand_gain_db": hand_db, "fold_pole_mhz": pole / 1e6})
    return figures, worst


# ============================================================================
# clockgen
# ============================================================================

CLOCK_SIGNALS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "q1e", "q1eb")


def read_transient(path: Path, vectors: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Time and real vectors of an ngspice wrdata file of a .tran run."""
    data = load_wrdata(path, vectors, 2)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time falls")
    # ngspice's steps at a breakpoint can be shorter than the file's printed
    # precision; of the rows at one printed time the last is kept
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def crossings(time: np.ndarray, signal: np.ndarray, threshold: float,
              rising: bool) -> np.ndarray:
    """Interpolated times at which signal crosses threshold in one sense."""
    above = signal > threshold
    edges = np.nonzero(np.diff(above.astype(int)) == (1 if rising else -1))[0]
    a, b = signal[edges] - threshold, signal[edges + 1] - threshold
    found: np.ndarray = time[edges] + (time[edges + 1] - time[edges]) * a / (a - b)
    return found


@dataclass(frozen=True)
class Window:
    """A transmission gate's on-window: first half on, last half off, and the
    time at which its first half turns off."""

    on: float
    off: float
    opening: float


def on_windows(time: np.ndarray, high: np.ndarray, low: np.ndarray,
               threshold: float) -> list[Window]:
    """On-windows of a transmission gate with its NMOS gate on high and its
    PMOS gate on low, each edge of one paired with the nearest of the other.
    A window cut by the start or the end of the run is left out."""
    def paired(first: np.ndarray, second: np.ndarray) -> list[tuple[float, float]]:
        if len(first) != len(second):
            raise MeasureError(f"{len(first)} edges of a phase against {len(second)} "
                               "of its complement")
        return [(min(a, b), max(a, b)) for a, b in
                zip(first, [second[np.argmin(np.abs(second - a))] for a in first])]
    ons = paired(crossings(time, high, threshold, True), crossings(time, low, threshold, False))
    offs = paired(crossings(time, high, threshold, False), crossings(time, low, threshold, True))
    windows = []
    for on, _ in ons:
        later = [edge for edge in offs if edge[1] > on]
        if later:
            opening, off = later[0]
            windows.append(Window(on, off, opening))
    return windows


def clock_figures(folder: Path) -> dict[str, float]:
    """Least gap between the on-windows of P1 or P1E and those of P2, and the
    time by which this stage's P2 switch starts to open after the next stage's
    P1E switch has opened on the same CLK edge."""
    if not (folder / "run.log").is_file():
        raise MeasureError(f"no run.log in {folder}")
    raw = read_raw((folder / "run.log").read_text(errors="replace"))
    vdd, periods = scalar(raw, "vdd"), scalar(raw, "periods")
    time, columns = read_transient(folder / "clockgen.txt", len(CLOCK_SIGNALS))
    signals = dict(zip(CLOCK_SIGNALS, columns))
    threshold = vdd / 2
    sample = on_windows(time, signals["p1"], signals["p1b"], threshold)
    early = on_windows(time, signals["p1e"], signals["p1eb"], threshold)
    amplify = on_windows(time, signals["p2"], signals["p2b"], threshold)
    following = on_windows(time, signals["q1e"], signals["q1eb"], threshold)
    need = int(periods) - 1
    for name, windows in (("P1", sample), ("P1E", early), ("P2", amplify),
                          ("next stage's P1E", following)):
        if len(windows) < need:
            raise MeasureError(f"{len(windows)} whole {name} windows in {periods:g} periods, "
                               f"need {need}")
    # the distance between two windows, negative where they overlap, after
    # sampling (P1 or P1E, then P2) and after amplifying (P2, then P1 or P1E)
    after_sample: list[float] = []
    after_amplify: list[float] = []
    for first in sample + early:
        for second in amplify:
            gap = max(first.on, second.on) - min(first.off, second.off)
            (after_sample if second.on >= first.on else after_amplify).append(gap)
    if not after_sample or not after_amplify:
        raise MeasureError("no pair of sample and amplify windows in both orders")
    handovers = []
    for window in amplify:
        other = min(following, key=lambda closing: abs(closing.off - window.off))
        handovers.append(window.opening - other.off)
    return {"gap_min_ns": 1e9 * min(after_sample + after_amplify),
            "gap_sample_ns": 1e9 * min(after_sample),
            "gap_amplify_ns": 1e9 * min(after_amplify),
            "handover_ns": 1e9 * min(handovers), "windows": float(len(amplify))}


# ============================================================================
# sampler
# ============================================================================

MIN_SAMPLES = 16


def fft(samples: np.ndarray, carrier: int) -> float:
    """SFDR in dB: the carrier over the largest other bin, DC left out, with a
    rectangular window. The carrier must be the largest bin, or the tone is not
    where it was put."""
    if len(samples) < MIN_SAMPLES:
        raise MeasureError(f"{len(samples)} samples, too few for a spectrum "
                           f"(at least {MIN_SAMPLES})")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a finite number")
    spectrum = np.abs(np.fft.rfft(samples))
    if not 0 < carrier < len(spectrum):
        raise MeasureError(f"carrier bin {carrier} outside 1 to {len(spectrum) - 1}")
    largest = int(np.argmax(spectrum[1:])) + 1
    if largest != carrier:
        raise MeasureError(f"the largest bin is {largest}, not the carrier's {carrier}")
    others = np.delete(spectrum[1:], carrier - 1)
    return float(20 * np.log10(spectrum[carrier] / np.max(others)))


def sampler_figures(folder: Path) -> dict[str, float]:
    """SFDR of the held samples, read once a period from the first held instant."""
    if not (folder / "run.log").is_file():
        raise MeasureError(f"no run.log in {folder}")
    raw = read_raw((folder / "run.log").read_text(errors="replace"))
    period, first = scalar(raw, "period_ns") * 1e-9, scalar(raw, "first_ns") * 1e-9
    count, carrier = int(scalar(raw, "samples")), int(scalar(raw, "carrier_bin"))
    time, (held,) = read_transient(folder / "sampler.txt", 1)
    instants = first + period * np.arange(count)
    if instants[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last "
                           f"sample at {instants[-1] * 1e9:.1f} ns")
    samples = np.interp(instants, time, held)
    return {"sfdr_db": fft(samples, carrier), "carrier_bin": float(carrier),
            "samples_read": float(len(samples))}


# ============================================================================
# kT/C
# ============================================================================

BOLTZMANN = 1.380649e-23
KTC_AGREE = 0.01          # the deck's trnoise size against ktc(), relative
KTC_HOLD_LIMIT = 5e-3     # a held gate against its transient value, V


def ktc(temp_c: float, cap_ff: float) -> float:
    """rms of kT/C in volts at a temperature in C on a capacitance in fF."""
    if cap_ff <= 0 or temp_c <= -273.15:
        raise MeasureError(f"kT/C of {cap_ff} fF at {temp_c} C has no meaning")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / (cap_ff * 1e-15)))


def ktc_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """ratio: the differential trnoise of the transient benches, sqrt(2) times
    one side's source, over the rms differential noise of the held case.
    boost_share is the least boosted gate's rise above the input over VDD, the
    boost capacitor's share C / (C + Cp), and boost_over_load is C / Cp.

    The deck's source size must agree with ktc() at the run's temperature and
    the sampler's capacitance, and each held gate with its transient value
    within 5 mV, or the run fails.
    """
    temp_c, side_ff = scalar(raw, "temp_c"), scalar(raw, "side_ff")
    source, noise = scalar(raw, "ktc_rms_v"), scalar(raw, "noise_rms_v")
    expected = ktc(temp_c, side_ff)
    if abs(source / expected - 1) > KTC_AGREE:
        raise MeasureError(f"the deck's kT/C source is {source * 1e6:.2f} uV rms, "
                           f"kT/C of {side_ff:.1f} fF at {temp_c:g} C is "
                           f"{expected * 1e6:.2f} uV")
    if noise <= 0:
        raise MeasureError(f"integrated noise {noise} V rms is not positive")
    transient = _named(raw, "gate_tran")
    held = _named(raw, "gate_hold")
    if not transient or set(transient) != set(held):
        raise MeasureError(f"held gates {sorted(held)} do not match the transient's "
                           f"{sorted(transient)}")
    vin, vdd = scalar(raw, "vin"), scalar(raw, "vdd")
    share = (min(transient.values()) - vin) / vdd
    if not 0 < share < 1:
        raise MeasureError(f"a boosted gate rides {share:.3f} of VDD above the input, "
                           f"outside 0 to 1")
    figures = {"ratio": float(np.sqrt(2) * source / noise),
               "ktc_uv": 1e6 * float(np.sqrt(2) * source), "noise_uv": 1e6 * noise,
               "temp_c": temp_c, "side_ff": side_ff,
               "boost_share": share, "boost_over_load": share / (1 - share)}
    for name in sorted(transient):
        difference = held[name] - transient[name]
        if abs(difference) > KTC_HOLD_LIMIT:
            raise MeasureError(f"held gate {name} at {held[name]:.4f} V differs from the "
                               f"transient's {transient[name]:.4f} V by more than "
                               f"{KTC_HOLD_LIMIT * 1e3:g} mV")
        key = f"held_{_short(name)}_mv"
        if key in figures:
            raise MeasureError(f"held gates {name} and another both give {key}")
        figures[key] = 1e3 * difference
    return figures


def _named(raw: dict[str, list[list[float | str]]], key: str) -> dict[str, float]:
    """Rows 'raw KEY NAME VALUE' as a mapping; a name twice or a word as value fails."""
    found: dict[str, float] = {}
    for row in raw.get(key, []):
        if len(row) != 2 or not isinstance(row[0], str) or isinstance(row[1], str):
            raise MeasureError(f"raw {key} row is not a name and a number: {row}")
        if row[0] in found:
            raise MeasureError(f"raw {key} names {row[0]} twice")
        found[row[0]] = float(row[1])
    return found


def _short(path: str) -> str:
    """xdut.xsb1p.gate, or xdut.xsb1p_gate as signoff names a net of an
    extracted netlist -> sb1p: the switch instance, without its prefix."""
    parts = path.split(".")
    if len(parts) < 2:
        return path
    if len(parts) == 2 and parts[1].endswith("_gate"):
        return parts[1].removesuffix("_gate").removeprefix("x")
    return parts[-2].removeprefix("x")


# ============================================================================
# comparator thresholds
# ============================================================================

SEARCH_RESOLUTION_MV = 0.25
DECISION_MARGIN      = 0.1      # a decision counts within 10 % of VDD of its rail


def search_tests(raw: dict[str, list[list[float | str]]], out: str,
                 vdd: float) -> list[tuple[float, bool]]:
    """The levels of one comparator's search in the order tested, each less the
    ideal threshold and with its decision (True for high), from rows
    'raw OUT_test K OFFSET DECISION'."""
    rows = raw.get(f"{out}_test", [])
    if not rows:
        raise MeasureError(f"no raw {out}_test rows")
    tests: dict[int, tuple[float, bool]] = {}
    for row in rows:
        if len(row) != 3 or any(isinstance(value, str) for value in row) or \
                float(row[0]) != int(float(row[0])):
            raise MeasureError(f"raw {out}_test row is not a test, an offset and a decision: {row}")
        index, level, decision = int(float(row[0])), float(row[1]), float(row[2])
        if index in tests:
            raise MeasureError(f"raw {out}_test names test {index} twice")
        if decision > (1 - DECISION_MARGIN) * vdd:
            tests[index] = (level, True)
        elif decision < DECISION_MARGIN * vdd:
            tests[index] = (level, False)
        else:
            raise MeasureError(f"the {out} comparator reads {decision:.3f} V at test {index} "
                               f"({1e3 * level:+.4f} mV), not within {DECISION_MARGIN:.0%} of a "
                               f"rail")
    if sorted(tests) != list(range(len(tests))):
        raise MeasureError(f"the {out} search has tests {sorted(tests)}, not 0 to "
                           f"{len(tests) - 1}")
    return [tests[index] for index in range(len(tests))]


def comparator_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """Each comparator's flip point from the count-limited search, less its
    ideal threshold of +Vref/4 (hi) or -Vref/4 (lo), in mV.

    The bench prints each tested level less the ideal threshold. The flip
    point is the middle of the least level decided high and the greatest
    decided low. Each level must follow the decision before it (down after
    high, up after low), both decisions must occur, the least high must lie
    above the greatest low, and the two must lie within 0.25 mV, or the run
    fails.
    """
    vdd = scalar(raw, "vdd")
    figures: dict[str, float] = {}
    for out in ("hi", "lo"):
        tests = search_tests(raw, out, vdd)
        for index, ((level, high), (following, _)) in enumerate(zip(tests, tests[1:])):
            if (following < level) != high or following == level:
                raise MeasureError(f"the {out} search moved from {1e3 * level:+.4f} mV to "
                                   f"{1e3 * following:+.4f} mV after a "
                                   f"{'high' if high else 'low'} decision at test {index}")
        highs = [level for level, high in tests if high]
        lows = [level for level, high in tests if not high]
        if not highs or not lows:
            raise MeasureError(f"the {out} comparator decided {'high' if highs else 'low'} at "
                               f"every level: its threshold is outside the window")
        above, below = min(highs), max(lows)
        width = 1e3 * (above - below)
        if not 0 < width <= SEARCH_RESOLUTION_MV:
            raise MeasureError(f"the {out} search ends {width:.4f} mV wide, not within "
                               f"0 to {SEARCH_RESOLUTION_MV} mV")
        figures[f"err_{out}_mv"] = 1e3 * (below + above) / 2
        figures[f"steps_{out}"] = float(len(tests))
        figures["resolution_mv"] = max(width, figures.get("resolution_mv", 0.0))
    return figures


# ============================================================================
# dac
# ============================================================================

DAC_NETS = ("up", "upb", "mid", "midb", "dn", "dnb", "d1", "d0")
LOGIC_MARGIN = 0.1        # a level counts within 10 % of VDD of its rail


def dac_expected(hi: bool, lo: bool, phase: str) -> dict[str, bool]:
    """Each DAC output for a decision pair, in P2 or P1 (first reference,
    section 4, table 1): UP on HI, MID on LO without HI, DN on neither, all
    three only in P2; D1 = HI and D0 = LO without HI in both phases."""
    amplify = phase == "p2"
    up, mid, down = hi, lo and not hi, not lo and not hi
    levels = {"up": amplify and up, "mid": amplify and mid, "dn": amplify and down}
    levels.update({f"{name}b": not value for name, value in list(levels.items())})
    levels.update({"d1": hi, "d0": lo and not hi})
    return levels


def dac_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """level_errors: the outputs, over every case and phase, that are not within
    10 % of VDD of the rail that dac_expected gives. A case is named
    c<index>_<HI><LO>; every case needs all eight outputs in both phases."""
    vdd = scalar(raw, "vdd")
    seen: dict[tuple[str, str], dict[str, float]] = {}
    for row in raw.get("level", []):
        if len(row) != 4 or any(isinstance(value, float) for value in row[:3]) or \
                isinstance(row[3], str):
            raise MeasureError(f"raw level row is not a case, a phase, a net and a level: {row}")
        case, phase, net, level = str(row[0]), str(row[1]), str(row[2]), float(row[3])
        if phase not in ("p1", "p2") or net not in DAC_NETS:
            raise MeasureError(f"raw level row names phase {phase} and net {net}")
        seen.setdefault((case, phase), {})[net] = level
    if not seen:
        raise MeasureError("no raw level rows")
    errors = 0
    for (case, phase), levels in sorted(seen.items()):
        pair = case.rpartition("_")[2]
        if len(pair) != 2 or set(pair) - {"0", "1"}:
            raise MeasureError(f"case {case} does not end in its decision pair")
        missing = set(DAC_NETS) - set(levels)
        if missing or (case, "p1" if phase == "p2" else "p2") not in seen:
            raise MeasureError(f"case {case} lacks {sorted(missing) or 'a phase'}")
        expected = dac_expected(pair[0] == "1", pair[1] == "1", phase)
        for net, high in expected.items():
            right = levels[net] > (1 - LOGIC_MARGIN) * vdd if high else \
                levels[net] < LOGIC_MARGIN * vdd
            errors += not right
    return {"level_errors": float(errors), "cases": float(len(seen) // 2),
            "levels_read": float(sum(len(levels) for levels in seen.values()))}


# ============================================================================
# kickback
# ============================================================================

def kick(time: np.ndarray, nodes: list[np.ndarray], edges: np.ndarray,
         window: float) -> float:
    """The largest move of any node from its value at an edge, within window
    after the edge, in volts."""
    if not len(edges):
        raise MeasureError("no edge to measure a kick after")
    worst = 0.0
    for edge in edges:
        if edge + window > time[-1]:
            raise MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, inside the window "
                               f"after the edge at {edge * 1e9:.2f} ns")
        inside = (time >= edge) & (time <= edge + window)
        for node in nodes:
            start = float(np.interp(edge, time, node))
            worst = max(worst, float(np.max(np.abs(node[inside] - start))))
    return worst


def kickback_figures(folder: Path) -> dict[str, float]:
    """kick_mv after the latch edges (P1EB rising), and kick_en_mv after the
    comparators' tails turn on (TRK rising), at either input node."""
    if not (folder / "run.log").is_file():
        raise MeasureError(f"no run.log in {folder}")
    raw = read_raw((folder / "run.log").read_text(errors="replace"))
    vdd, window = scalar(raw, "vdd"), scalar(raw, "window_ns") * 1e-9
    time, (vinp, vinn, latch, enable) = read_transient(folder / "kickback.txt", 4)
    latches = crossings(time, latch, vdd / 2, True)
    enables = crossings(time, enable, vdd / 2, True)
    return {"kick_mv": 1e3 * kick(time, [vinp, vinn], latches, window),
            "kick_en_mv": 1e3 * kick(time, [vinp, vinn], enables, window),
            "latch_edges": float(len(latches))}


# ============================================================================
# stage: gain, settling, supply and the acceptance table
# ============================================================================

# inputs of the acceptance table in Vref, with their codes (D1, D0) and
# residues in Vref (first reference, section 5, table 2)
TABLE = ((1.0, (1, 0), 1.0), (0.8, (1, 0), 0.6), (0.6, (1, 0), 0.2), (0.2, (0, 1), 0.4),
         (-0.2, (0, 1), -0.4), (-0.6, (0, 0), -0.2), (-1.0, (0, 0), -1.0))
SETTLE_AT_NS = 16.0


def _numbers(raw: dict[str, list[list[float | str]]], key: str, count: int) -> list[list[float]]:
    rows = raw.get(key, [])
    if not rows:
        raise MeasureError(f"no raw {key} rows")
    for row in rows:
        if len(row) != count or any(isinstance(value, str) for value in row):
            raise MeasureError(f"raw {key} row is not {count} numbers: {row}")
    return [[float(value) for value in row] for row in rows]


def _conversions(raw: dict[str, list[list[float | str]]], key: str,
                 count: int) -> list[list[float]]:
    """The bench's conversions but the first, which settles the stage after
    the operating point."""
    rows = _numbers(raw, key, count)
    if len(rows) < 2:
        raise MeasureError(f"raw {key}: {len(rows)} conversion, need one to settle and more")
    return rows[1:]


def gain_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """gain: the slope of the residue between the two conversions after the
    first, at two input levels in Vref; offset_mv: the residue midway."""
    vref = scalar(raw, "vref")
    rows = _conversions(raw, "residue", 2)
    if len(rows) != 2:
        raise MeasureError(f"{len(rows)} conversions after the first, need two")
    (low, r_low), (high, r_high) = rows
    if high == low:
        raise MeasureError(f"both conversions at {low:g} Vref, no slope")
    return {"gain": (r_high - r_low) / ((high - low) * vref),
            "offset_mv": 1e3 * (r_high + r_low) / 2,
            "next_ff": scalar(raw, "next_ff")}


def settling_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """error_pct: |v(ta + 16 ns) - vfinal| / |vfinal - v(ta)| x 100, the worse
    of the two full-scale signs, vfinal at the last read.

    tau_ns: the time constant of the decay from the reads at 4, 8 and 12 ns,
    4 ns / ln(d1 / d2) with d1 = v(8) - v(4) and d2 = v(12) - v(8) in the
    sense of the step, the larger of the two signs. It leaves vfinal out,
    which the held phase's slow drift moves by tens of uV after the residue
    has settled. A difference against the step's sense, or a second one not
    smaller than the first, gives no time constant: then decays is 0 and
    tau_ns is left out, while error_pct still stands, as a stage that slews
    through the reads is a settling failure rather than a run that failed.
    decays is 1 when both signs give a time constant.

    Each sign's ta (raw 'ta' rows, s) must leave its read at 16 ns within the
    bench's short steps, which end at raw 'paced' (s).
    """
    paced = scalar(raw, "paced")
    starts = _numbers(raw, "ta", 2)
    if sorted(sign for sign, _ in starts) != [-1.0, 1.0]:
        raise MeasureError(f"ta for signs {[sign for sign, _ in starts]}, not +1 and -1")
    for sign, at in starts:
        if not at + SETTLE_AT_NS * 1e-9 <= paced:
            raise MeasureError(f"ta + {SETTLE_AT_NS:g} ns is {(at * 1e9 + SETTLE_AT_NS):.2f} ns "
                               f"for sign {sign:+g}, past the short steps that end at "
                               f"{paced * 1e9:.2f} ns")
    reads: dict[float, dict[float, float]] = {}
    for sign, at, value in _numbers(raw, "settle", 3):
        if at in reads.setdefault(sign, {}):
            raise MeasureError(f"two reads at {at:g} ns for sign {sign:+g}")
        reads[sign][at] = value
    if set(reads) != {1.0, -1.0}:
        raise MeasureError(f"settling reads for signs {sorted(reads)}, not +1 and -1")
    worst, tau = 0.0, 0.0
    decays = True
    for sign, values in reads.items():
        final_at = max(values)
        for at in (0.0, 4.0, 8.0, 12.0, SETTLE_AT_NS):
            if at not in values:
                raise MeasureError(f"no read at {at:g} ns for sign {sign:+g}")
        if final_at <= SETTLE_AT_NS:
            raise MeasureError(f"last read at {final_at:g} ns, not after {SETTLE_AT_NS:g} ns")
        final, start = values[final_at], values[0.0]
        if sign * (final - start) <= 0:
            raise MeasureError(f"the residue moves from {start:.4f} to {final:.4f} V, against "
                               f"the sign {sign:+g} of the input")
        step = abs(final - start)
        worst = max(worst, 100 * abs(values[SETTLE_AT_NS] - final) / step)
        first = sign * (values[8.0] - values[4.0])
        second = sign * (values[12.0] - values[8.0])
        if not 0 < second < first:
            decays = False
            continue
        tau = max(tau, 4.0 / math.log(first / second))
    if not decays:
        return {"error_pct": worst, "decays": 0.0}
    return {"error_pct": worst, "decays": 1.0, "tau_ns": tau}


def supply_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """idd_ma: the mean current that VDD gives; every conversion after the
    first must leave a residue of at least half of Vref, of its input's sign,
    so that the current is that of full-scale conversions."""
    vref = scalar(raw, "vref")
    current = scalar(raw, "vdd_current")
    if current >= 0:
        raise MeasureError(f"VDD takes {current:g} A rather than giving it")
    for level, residue in _conversions(raw, "residue", 2):
        if abs(level) < 1 or residue * level < vref / 2:
            raise MeasureError(f"the conversion at {level:g} Vref left {residue:.4f} V, "
                               "not a full-scale residue")
    return {"idd_ma": -1e3 * current, "periods": scalar(raw, "periods")}


def table_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """code_errors: conversions whose D1 D0 differ from the table's;
    residue_err_pct: the worst |residue - the table's residue| in % of Vref.
    The conversions after the first must be the table's inputs in order."""
    vref, vdd = scalar(raw, "vref"), scalar(raw, "vdd")
    rows = _conversions(raw, "conversion", 4)
    levels = [row[0] for row in rows]
    if levels != [level for level, _, _ in TABLE]:
        raise MeasureError(f"conversions at {levels} Vref, not the table's inputs")
    errors, worst = 0, 0.0
    for (level, residue, d1, d0), (_, code, expected) in zip(rows, TABLE):
        for value in (d1, d0):
            if LOGIC_MARGIN * vdd <= value <= (1 - LOGIC_MARGIN) * vdd:
                raise MeasureError(f"a code bit at {level:g} Vref is {value:.3f} V, "
                                   "between the rails")
        errors += (int(d1 > vdd / 2), int(d0 > vdd / 2)) != code
        worst = max(worst, 100 * abs(residue / vref - expected))
    return {"code_errors": float(errors), "residue_err_pct": worst}


# Start-up: the band around the settled residue in Vref, the last reads of
# each sign that give the settled value, and how far those may lie from
# their mean in Vref before the run counts as still moving
STARTUP_BAND   = 1 / 64
STARTUP_TAIL   = 4
STARTUP_STILL  = 1 / 1024


def startup_figures(raw: dict[str, list[list[float | str]]]) -> dict[str, float]:
    """conversions: the number of the first conversion after power-up from
    which every residue lies within Vref/64 of the settled value of its
    sign, the mean of that sign's last reads; err_pct_N: conversion N's
    residue less that value, in % of Vref.

    Rows are 'conversion N LEVEL RESIDUE', N from 1 in order, LEVEL +1 or
    -1. The last reads of a sign must agree within Vref/1024, and the band
    must be entered before them, or the run has not settled and fails.
    """
    vref = scalar(raw, "vref")
    if vref <= 0:
        raise MeasureError(f"Vref is {vref:g} V")
    rows = _numbers(raw, "conversion", 3)
    numbers = [row[0] for row in rows]
    if numbers != [float(index) for index in range(1, len(rows) + 1)]:
        raise MeasureError(f"conversions numbered {numbers}, not 1 to {len(rows)} in order")

    settled: dict[float, float] = {}
    for sign in (1.0, -1.0):
        residues = [residue for _, level, residue in rows if level == sign]
        if len(residues) < 2 * STARTUP_TAIL:
            raise MeasureError(f"{len(residues)} conversions at {sign:+g} Vref, "
                               f"need at least {2 * STARTUP_TAIL}")
        tail = residues[-STARTUP_TAIL:]
        mean = sum(tail) / len(tail)
        spread = max(abs(value - mean) for value in tail) / vref
        if spread > STARTUP_STILL:
            raise MeasureError(f"not settled: the last {STARTUP_TAIL} residues at {sign:+g} "
                               f"Vref still move by {100 * spread:.3f} % of Vref")
        if sign * mean < vref / 2:
            raise MeasureError(f"the settled residue at {sign:+g} Vref is {mean:.4f} V, "
                               "not a full-scale residue")
        settled[sign] = mean
    if any(level not in settled for _, level, _ in rows):
        raise MeasureError(f"levels {sorted({row[1] for row in rows})}, not +1 and -1 Vref")

    errors = [(residue - settled[level]) / vref for _, level, residue in rows]
    outside = [index for index, error in enumerate(errors) if abs(error) > STARTUP_BAND]
    first = outside[-1] + 2 if outside else 1
    if first > len(rows) - 2 * STARTUP_TAIL:
        raise MeasureError(f"not settled: conversion {first - 1} of {len(rows)} still lies "
                           f"outside Vref/64 of its settled value")
    figures = {"conversions": float(first)}
    for index, error in enumerate(errors, 1):
        figures[f"err_pct_{index}"] = 100 * error
    return figures


def capgain(c1_ff: float, c2_ff: float, cp_ff: float, coupling_ff: float,
            gain_db: float) -> float:
    """Residue gain from the capacitances of one side and the OTA's DC gain.

    C1 and C2 hold the sample; in the amplify phase C2 and the summing node's
    coupling to its own output are the feedback, and Cp joins the summing
    node to ground: G = (C1 + C2) / (C2 + Cf) / (1 + 1 / (A beta)), with
    beta = (C2 + Cf) / (C1 + C2 + Cf + Cp).
    """
    for name, value in (("C1", c1_ff), ("C2", c2_ff)):
        if not value > 0:
            raise MeasureError(f"{name} is {value} fF, not positive")
    for name, value in (("Cp", cp_ff), ("the coupling", coupling_ff)):
        if value < 0:
            raise MeasureError(f"{name} is {value} fF, negative")
    feedback = c2_ff + coupling_ff
    beta = feedback / (c1_ff + feedback + cp_ff)
    loop = 10 ** (gain_db / 20) * beta
    return (c1_ff + c2_ff) / feedback / (1 + 1 / loop)


def capgain_figures(raw: dict[str, list[list[float | str]]], extracted: Extracted,
                    mim_ff: Callable[[float, float], float]) -> dict[str, float]:
    """The gain bench's residue gain against the gain that each side's
    extracted capacitances and the OTA's gain in the same run give.

    The OTA's gain is the step of the residue over the step of the summing
    nodes' difference (SUMN less SUMP, raw 'summing' rows) between the two
    conversions after the first. On side N, C1 and C2 join SUMN to XSMP_B1N
    and XSMP_B2N, Cf to VOUTN and Cx to VOUTP, and Cp is the rest of SUMN's
    capacitance. Cx carries the other output's opposite swing, so the
    feedback is C2 + Cf - Cx, and the node's total C1 + C2 + Cf + Cx + Cp.
    Device capacitances (the OTA's input gates, the switches' junctions)
    are not in the extracted wiring and are left out of Cp. error_pct is the
    larger side's |G - gain| / gain in %.
    """
    simulated = gain_figures(raw)["gain"]
    residues = _conversions(raw, "residue", 2)
    summing = _conversions(raw, "summing", 2)
    if [level for level, _ in residues] != [level for level, _ in summing]:
        raise MeasureError("the residue and summing rows are not read at the same levels")
    step = summing[1][1] - summing[0][1]
    if step == 0:
        raise MeasureError("the summing nodes do not move between the conversions")
    amplifier = (residues[1][1] - residues[0][1]) / step
    if not amplifier > 1:
        raise MeasureError(f"the OTA's gain in the run is {amplifier:.4g}, not above 1: "
                           "the summing rows have the wrong sense or no signal")
    figures = {"gain_sim": simulated, "a_db": 20 * math.log10(amplifier)}
    errors = []
    for side, own, other in (("N", "VOUTN", "VOUTP"), ("P", "VOUTP", "VOUTN")):
        node = f"SUM{side}"
        parts = {}
        for name, net in (("c1", f"XSMP_B1{side}"), ("c2", f"XSMP_B2{side}"), ("cf", own),
                          ("cx", other)):
            if net not in extracted.nets():
                raise MeasureError(f"no net {net} in the extracted netlist")
            parts[name] = coupling_ff(extracted, node, net, mim_ff)
        if not parts["c1"] > 0 or not parts["c2"] > 0:
            raise MeasureError(f"no capacitor between {node} and its bottom plates")
        rest = net_ff(extracted, node, mim_ff) - sum(parts.values())
        gain = capgain(parts["c1"], parts["c2"], rest + 2 * parts["cx"],
                       parts["cf"] - parts["cx"], figures["a_db"])
        lower = side.lower()
        figures.update({f"{name}_{lower}_ff": value for name, value in parts.items()})
        figures[f"cp_{lower}_ff"] = rest
        figures[f"gain_cap_{lower}"] = gain
        errors.append(100 * abs(gain - simulated) / simulated)
    figures["error_pct"] = max(errors)
    return figures


# ============================================================================
# Extracted capacitances
# ============================================================================

@dataclass(frozen=True)
class Extracted:
    """The capacitors of an extracted netlist: MIM devices (top, bottom, w and l
    in um) and wiring capacitance between net pairs in fF."""

    mims: tuple[tuple[str, str, float, float], ...]
    wiring: dict[frozenset[str], float]

    def nets(self) -> set[str]:
        found = {net for top, bottom, _, _ in self.mims for net in (top, bottom)}
        for pair in self.wiring:
            found |= pair
        return found


def _parameters(words: list[str], number: int) -> dict[str, float]:
    values = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals:
            raise MeasureError(f"line {number}: {word!r} is no parameter")
        values[key.lower()] = _number(text, number)
    return values


def _number(text: str, number: int) -> float:
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    body, scale = text, 1.0
    if text and text[-1].lower() in scales and not text[-1].isdigit():
        body, scale = text[:-1], scales[text[-1].lower()]
    try:
        value = float(body) * scale
    except ValueError:
        raise MeasureError(f"line {number}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"line {number}: {text!r} is not finite")
    return value


def read_extracted(text: str, mim_model: str) -> Extracted:
    """MIM devices and C lines of the one subcircuit of an extracted netlist.

    Net names are taken in upper case, as SPICE ignores case and Magic writes
    inner nets in lower case. Transistors and other devices are passed over.
    A C line or MIM line that does not parse, a subcircuit that never ends and a netlist with neither
    kind of capacitor are refused.
    """
    mims: list[tuple[str, str, float, float]] = []
    wiring: dict[frozenset[str], float] = {}
    inside = ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise MeasureError(f"line {number}: more than one subcircuit")
            inside = True
            continue
        if head == ".ends":
            ended, inside = True, False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise MeasureError(f"line {number}: capacitor without two nets and a value: "
                                   f"{line!r}")
            a, b = words[1].upper(), words[2].upper()
            value = _number(words[3], number) * 1e15
            if a != b:
                pair = frozenset((a, b))
                wiring[pair] = wiring.get(pair, 0.0) + value
        elif head.startswith("x") and mim_model in words:
            at = words.index(mim_model)
            if at != 3:
                raise MeasureError(f"line {number}: MIM device without two nets: {line!r}")
            params = _parameters(words[4:], number)
            if "w" not in params or "l" not in params:
                raise MeasureError(f"line {number}: MIM device without w and l: {line!r}")
            mims.append((words[1].upper(), words[2].upper(), params["w"], params["l"]))
    if not ended:
        raise MeasureError("no complete subcircuit in the extracted netlist")
    if not mims and not wiring:
        raise MeasureError("no capacitor in the extracted netlist")
    return Extracted(tuple(mims), wiring)


def coupling_ff(extracted: Extracted, a: str, b: str,
                mim_ff: Callable[[float, float], float]) -> float:
    """Capacitance between nets a and b: MIM devices either way round and wiring."""
    total = extracted.wiring.get(frozenset((a, b)), 0.0)
    for top, bottom, w, l in extracted.mims:
        if {top, bottom} == {a, b}:
            total += mim_ff(w, l)
    return total


def net_ff(extracted: Extracted, net: str, mim_ff: Callable[[float, float], float]) -> float:
    """Every capacitance of a net to the others."""
    if net not in extracted.nets():
        raise MeasureError(f"no net {net} in the extracted netlist")
    return sum(coupling_ff(extracted, net, other, mim_ff)
               for other in extracted.nets() - {net})


def caparray_figures(extracted: Extracted, mim_ff: Callable[[float, float], float],
                     hand_ff: float, drawn_ratio: float) -> dict[str, float]:
    """C1 and C2 of each side, their ratio against the drawn one, the summing
    nodes' totals and the worst difference from the hand figure of one capacitor."""
    if not hand_ff > 0 or not drawn_ratio > 0:
        raise MeasureError("the hand figure and the drawn ratio must be positive")
    figures: dict[str, float] = {}
    ratio_errors, hand_errors = [], []
    for side in "PN":
        summing = f"SUM{side}"
        caps = []
        for cap in "12":
            bottom = f"B{cap}{side}"
            if bottom not in extracted.nets():
                raise MeasureError(f"no net {bottom} in the extracted netlist")
            value = coupling_ff(extracted, summing, bottom, mim_ff)
            if not value > 0:
                raise MeasureError(f"no capacitance between {summing} and {bottom}")
            figures[f"c{cap}{side.lower()}_ff"] = value
            hand_errors.append(100 * (value - hand_ff) / hand_ff)
            caps.append(value)
        ratio = caps[1] / caps[0]
        figures[f"ratio_{side.lower()}"] = ratio
        ratio_errors.append(100 * (ratio / drawn_ratio - 1))
        figures[f"sum{side.lower()}_ff"] = net_ff(extracted, summing, mim_ff)
    figures["ratio_error_pct"] = max(ratio_errors, key=abs)
    # the two totals add the same values in another order, so their difference
    # is rounded to well below the digits that Magic prints
    figures["sum_mismatch_ff"] = round(abs(figures["sump_ff"] - figures["sumn_ff"]), 6)
    figures["hand_ff"] = hand_ff
    figures["hand_error_pct"] = max(hand_errors, key=abs)
    return figures


def subadc_figures(extracted: Extracted, mim_ff: Callable[[float, float], float],
                   hand_ff: float, drawn_ratio: float,
                   references: tuple[float, float, float]) -> dict[str, float]:
    """C and 3C of each of the sub-ADC's four networks, the ratio 3C / C
    against the drawn one, the top plate's wiring to every other net, the
    worst difference of that wiring between a comparator's sides and the
    worst difference of C from the hand figure of one unit.

    Each comparator's threshold follows by charge sharing from the shares
    C / (C + 3C) of its sides, with X reset to VCMI: HI takes VREFP on side P
    and VREFN on side N, LO the reverse. references is (VREFP, VREFN, VCMI)
    in V; the thresholds are in mV.
    """
    if not hand_ff > 0 or not drawn_ratio > 0:
        raise MeasureError("the hand figure and the drawn ratio must be positive")
    vrefp, vrefn, vcmi = references
    shares: dict[str, float] = {}
    figures: dict[str, float] = {}
    ratio_errors, hand_errors, mismatches = [], [], []
    for key in "HL":
        wiring = {}
        for side in "PN":
            name = f"{key}{side}".lower()
            top = f"X{key}{side}"
            values = []
            for bottom in (f"BC{key}{side}", f"B3{key}{side}"):
                if bottom not in extracted.nets():
                    raise MeasureError(f"no net {bottom} in the extracted netlist")
                value = coupling_ff(extracted, top, bottom, mim_ff)
                if not value > 0:
                    raise MeasureError(f"no capacitance between {top} and {bottom}")
                values.append(value)
            c, three = values
            figures[f"c_{name}_ff"] = c
            figures[f"c3_{name}_ff"] = three
            figures[f"ratio_{name}"] = three / c
            ratio_errors.append(100 * (three / c / drawn_ratio - 1))
            hand_errors.append(100 * (c - hand_ff) / hand_ff)
            wiring[side] = net_ff(extracted, top, mim_ff) - c - three
            figures[f"x_wiring_{name}_ff"] = wiring[side]
            shares[f"{key}{side}"] = c / (c + three)
        mismatches.append(wiring["P"] - wiring["N"])
    figures["ratio_error_pct"] = max(ratio_errors, key=abs)
    worst: float = max(mismatches, key=abs)
    figures["x_mismatch_ff"] = round(worst, 6)
    figures["threshold_hi_mv"] = 1e3 * (shares["HP"] * (vrefp - vcmi)
                                        - shares["HN"] * (vrefn - vcmi))
    figures["threshold_lo_mv"] = 1e3 * (shares["LP"] * (vrefn - vcmi)
                                        - shares["LN"] * (vrefp - vcmi))
    figures["hand_ff"] = hand_ff
    figures["hand_error_pct"] = max(hand_errors, key=abs)
    return figures


def symmetry_figures(extracted: Extracted, mirror: Mapping[str, str],
                     parts: Sequence[tuple[str, str]],
                     mim_ff: Callable[[float, float], float]) -> dict[str, float]:
    """Coupling of each part (a, b) of half 1 and of its mirror (mirror[a],
    mirror[b]) of half 2, their difference and the worst |difference|.

    Figures are named <a>_<b>_ff and <a'>_<b'>_ff, the difference, half 1
    less half 2, <a>_<b>_diff_ff, and worst_ff. A net on the axis maps to
    itself. Every net of a part must be in the extracted netlist. Two nets
    that are there but share no capacitor couple by 0 fF. The caller judges
    worst_ff, against SYMMETRY_LIMIT or a limit of its own.
    """
    if not parts:
        raise MeasureError("no coupling parts to compare")
    for net, image in mirror.items():
        if mirror.get(image) != net:
            raise MeasureError(f"{net} mirrors to {image}, which does not mirror back")
    nets = extracted.nets()
    figures: dict[str, float] = {}
    differences = []
    for a, b in parts:
        if a == b:
            raise MeasureError(f"part ({a}, {b}) joins a net to itself")
        for net in (a, b):
            if net not in mirror:
                raise MeasureError(f"no mirror net for {net}")
        mirror_a, mirror_b = mirror[a], mirror[b]
        if {a, b} == {mirror_a, mirror_b}:
            raise MeasureError(f"part ({a}, {b}) is its own mirror")
        for net in (a, b, mirror_a, mirror_b):
            if net not in nets:
                raise MeasureError(f"no net {net} in the extracted netlist")
        one = coupling_ff(extracted, a, b, mim_ff)
        two = coupling_ff(extracted, mirror_a, mirror_b, mim_ff)
        names = (f"{a}_{b}_ff".lower(), f"{mirror_a}_{mirror_b}_ff".lower(),
                 f"{a}_{b}_diff_ff".lower())
        for name in names:
            if name in figures:
                raise MeasureError(f"part ({a}, {b}) gives {name} a second time")
        # rounded well below the digits Magic prints, as the halves can add
        # the same values in another order
        difference = round(one - two, 6)
        figures.update(zip(names, (one, two, difference)))
        differences.append(difference)
    figures["worst_ff"] = max(abs(difference) for difference in differences)
    return figures


def summing_budget_figures(extracted: Extracted, mim_ff: Callable[[float, float], float],
                           halves: Sequence[tuple[str, str, str]], clocks: Sequence[str],
                           exempt: Sequence[str],
                           pairs: Sequence[tuple[str, str]] = ()) -> dict[str, float]:
    """Coupling of each half's summing node to its own output, to the other
    output, to every clock net together and to the clocks other than those in
    exempt, and the worst half of each. A half is given as (summing node, own
    output, other output). Figures are named <summing>_<kind>_ff and
    <kind>_worst_ff. For each clock pair (phase, complement) the coupling to
    the phase less that to the complement, <summing>_<phase>_net_ff, which
    edges of both move charge by, and pair_net_worst_ff, the largest of
    their sizes."""
    if not halves or not clocks:
        raise MeasureError("no halves or no clocks to sum")
    for pair in pairs:
        if any(net not in clocks for net in pair):
            raise MeasureError(f"clock pair {pair} is not among the clocks")
    nets = extracted.nets()
    figures: dict[str, float] = {}
    worst: dict[str, list[float]] = {}
    for summing, own, other in halves:
        for net in (summing, own, other, *clocks):
            if net not in nets:
                raise MeasureError(f"no net {net} in the extracted netlist")
        values = {
            "own_output": coupling_ff(extracted, summing, own, mim_ff),
            "other_output": coupling_ff(extracted, summing, other, mim_ff),
            "clocks": sum(coupling_ff(extracted, summing, net, mim_ff) for net in clocks),
            "other_clocks": sum(coupling_ff(extracted, summing, net, mim_ff)
                                for net in clocks if net not in exempt)}
        for kind, value in values.items():
            figures[f"{summing}_{kind}_ff".lower()] = value
            worst.setdefault(kind, []).append(value)
        for phase, complement in pairs:
            balance = round(coupling_ff(extracted, summing, phase, mim_ff)
                            - coupling_ff(extracted, summing, complement, mim_ff), 6)
            figures[f"{summing}_{phase}_net_ff".lower()] = balance
            worst.setdefault("pair_net", []).append(abs(balance))
    for kind, found in worst.items():
        figures[f"{kind}_worst_ff"] = max(found)
    return figures


def boost_figures(extracted: Extracted, mim_ff: Callable[[float, float], float],
                  hand_ff: float, gate_ff: float, gate: str = "GATE") -> dict[str, float]:
    """The boost capacitor of a bootstrapped switch against its hand figure,
    the wiring on its top plate and on the boosted gate, and the ratio of the
    capacitor to the gate's load (the switch's gate by hand and its wiring)."""
    if len(extracted.mims) != 1:
        raise MeasureError(f"{len(extracted.mims)} MIM devices, the switch has one")
    if not hand_ff > 0 or not gate_ff > 0:
        raise MeasureError("the hand figures must be positive")
    top, bottom, _, _ = extracted.mims[0]
    boost = coupling_ff(extracted, top, bottom, mim_ff)
    gate_wiring = net_ff(extracted, gate, mim_ff)
    if top == gate or bottom == gate:
        raise MeasureError(f"the boost capacitor sits on {gate}")
    return {"boost_ff": boost, "hand_ff": hand_ff,
            "hand_error_pct": 100 * (boost - hand_ff) / hand_ff,
            "top_wiring_ff": net_ff(extracted, top, mim_ff) - boost,
            "gate_wiring_ff": gate_wiring,
            "boost_over_gate": boost / (gate_ff + gate_wiring)}
