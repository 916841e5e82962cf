# ----------------------------------------------------------------------------
# benches.py : render the jinja2 benches for one kit
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Any

import jinja2
import numpy as np

from .clock import Inverter, Nor2
from .devices import Polarity, gate_ff
from .measure import SEARCH_RESOLUTION_MV, TABLE
from .pdk import Pdk
from .ota import AmplifyLoad, Bias, Ota
from .sampler import Sampler
from .stage import Stage, stage_cells

BENCHES = ("ota_dc", "loop", "headroom", "clockgen", "sampler", "ktc", "comparator", "dac",
           "kickback", "gain", "settling", "supply", "table", "startup")

# Clock of the OTA benches, 25 MS/s, P2 first
PERIOD     = 40e-9
EDGE       = 0.2e-9
WIDTH      = 19e-9
P2_FALL    = 19.3e-9
P1_RISE    = 20e-9

# Transient that settles the CMFB before the hold. Steps of up to 2 ns
# between the clock edges moved the extracted OTA's output common mode by
# 9 uV and its gains by 0.002 dB against the 0.1 ns step, at a third of the time.
TSTEP          = 0.1e-9
HOLD_TMAX      = 2e-9
PERIODS        = 30
DRIFT_PERIODS  = 5

# Clock generator bench: CLK edges, time step and periods
CLOCK_EDGE     = 0.1e-9
CLOCK_STEP     = 0.04e-9
CLOCK_PERIODS  = 4

# Sampler bench: 64 held samples of a -1 dBFS tone at 31/64 fs after a few
# periods, each read late in the P2 that holds it, 1.2 periods after its own
# period began (1.7 ns before CLK rises). The run stops 1 ns after the last read.
SAMPLES        = 64
CARRIER_BIN    = 31
SAMPLE_SKIP    = 2
SAMPLE_READ    = 1.2
SAMPLE_TAIL    = 1e-9
SAMPLE_STEP    = 0.1e-9
TONE_DBFS      = -1.0
# Largest internal step of the sampler bench. The clock edges and the settling
# after them set much shorter steps of their own, so the limit acts only where
# the phases hold still. 1 ns and 2 ns gave the SFDR of a 0.1 ns step within
# 0.12 dB on both kits, and 5 ns moved it by 1.1 dB.
SAMPLE_TMAX    = 2e-9

# kT/C source of the transient benches: unit Gaussian values from a fixed seed
# per side, a new one every quarter period, so that the fall of P1E, a few
# hundred ps after the quarter, takes a fresh one. ngspice 45's trnoise gave
# other values on every run whatever seed was set, so the values are written
# into the deck as a piecewise-linear source, as trnoise would interpolate.
NOISE_STEP     = PERIOD / 4
NOISE_SEEDS    = (1, 2)
NOISE_SPAN     = 70 * PERIOD
# The sampler's clock leads the noise source's grid by this much: a clock edge
# at the instant of a new noise value stops ngspice's transient (time step too
# small), and P1E then falls close to a grid point
CLOCK_LEAD     = 0.3e-9

# ktc bench: tracking periods before the held case, and the .noise span
KTC_PERIODS    = 3
KTC_FSTART     = 1.0
KTC_FSTOP      = 1e12

# Threshold search: from the ideal threshold +/- Vref/8, halved until the
# interval is within the resolution, each step a conversion of a previous
# input and one of the level under test, read 2 ns after CLK falls, in P2.
# All of it is one transient.
SEARCH_STEP    = 0.5e-9
SEARCH_TMAX    = 5e-9
# The search runs with Gear integration. With the trapezoidal rule the steps
# of about 50 ps through the clock edges left the gate outputs ringing from
# one point to the next, which moved a SKY130 threshold by up to 0.8 mV with
# the order of the two searches, and ended an SG13G2 mismatch run (timestep
# too small) while a latch resolved a level 0.12 mV from its flip point.
# Gmin stepping is skipped, because on SG13G2 both kinds failed before source
# stepping found the operating point, and took 2 s of a 23 s run.
SEARCH_OPTIONS = "method=gear gminsteps=0"
SEARCH_P2      = 2e-9
DECIDE_NS      = 2.0

# DAC bench: decision pairs (HI, LO), one a period, the last a pair that no
# input gives; the load of the code outputs (the level controls carry the
# sampler's switch gates)
DAC_PAIRS      = ((1, 1), (0, 1), (0, 0), (1, 0), (1, 1))
DAC_SETTLE     = 0.5e-9
DAC_CODE_FF    = 10.0
DAC_STEP       = 0.05e-9


def search_steps(window: float) -> int:
    """Halvings of a search from window either side of a threshold down to
    the measurement's resolution."""
    return math.ceil(math.log2(2 * window / (SEARCH_RESOLUTION_MV * 1e-3)))


def search_plan(vref: float, edge: float = CLOCK_EDGE) -> dict[str, Any]:
    """Times and sources of the one-transient threshold search: HI's tests, then
    LO's, each a conversion of the previous input and one of the level.

    Conversion j tracks in the P1 from CLK's rise at SEARCH_P2 + j PERIOD and
    decides as CLK falls half a period later. Its input steps in as CLK rises,
    while P2 still holds the sub-ADC's input switches open, so that the step
    adds no corner of its own to the transient. Test k of a comparator moves
    its level by window / 2**k, down after a high decision and up after a low
    one, while CLK is high in the P1 of its previous input's conversion, with
    the rate's corners on CLK's own.
    """
    window = vref / 8
    steps = search_steps(window)
    rise = SEARCH_P2

    def t(value: float) -> float:
        return round(value, 12)

    def change(conversion: int) -> float:
        return t(rise + conversion * PERIOD)

    comparators: list[dict[str, Any]] = []
    select = ["0 1"]
    for order, (out, ideal) in enumerate((("hi", vref / 4), ("lo", -vref / 4))):
        prev = ideal + (window / 2 if ideal > 0 else -window / 2)
        rate: list[str] = ["0 0"]
        tests: list[dict[str, Any]] = []
        for k in range(steps):
            test = order * steps + k
            previous, conversion = 2 * test, 2 * test + 1
            if k:
                start = rise + previous * PERIOD
                end = start + PERIOD / 2 + edge
                amplitude = window / 2 ** k / (end - start - edge) * 1e-9
                rate += [f"{t(start)} 0", f"{t(start + edge)} {amplitude:.9g}",
                         f"{t(end - edge)} {amplitude:.9g}", f"{t(end)} 0"]
            if test:
                select += [f"{change(previous)} 0", f"{t(change(previous) + edge)} 1"]
            select += [f"{change(conversion)} 1", f"{t(change(conversion) + edge)} 0"]
            tests.append({"k": k, "read": t(rise + conversion * PERIOD + PERIOD / 2
                                           + DECIDE_NS * 1e-9)})
        comparators.append({"out": out, "ideal": ideal, "prev": prev, "tests": tests,
                            "rate": rate})
    # LO's section starts as its first previous input steps in
    swap = change(2 * steps)
    last = tests[-1]["read"]
    return {"window": window, "steps": steps, "comparators": comparators,
            "select": select, "swap": swap, "swap_end": t(swap + edge),
            "stop": t(last + 1e-9)}


def dac_cases(pairs: tuple[tuple[int, int], ...] = DAC_PAIRS) -> list[dict[str, Any]]:
    """Each pair's name, change time and read times: in the middle of the P2
    after the change, and of the P1 after that, with CLK as the benches drive it."""
    fall = PERIOD * 3 / 4 - CLOCK_LEAD                 # CLK's first fall
    cases = []
    for index, (hi, lo) in enumerate(pairs):
        change = round(fall + index * PERIOD + DAC_SETTLE, 12)
        cases.append({"name": f"c{index}_{hi}{lo}", "hi": bool(hi), "lo": bool(lo),
                      "change": change,
                      "p2_at": round(fall + index * PERIOD + PERIOD / 4, 12),
                      "p1_at": round(fall + index * PERIOD + PERIOD * 3 / 4, 12)})
    return cases


# Kickback bench: differential inputs in Vref, one a period, and the window
# after each edge
KICK_LEVELS    = (0.375, -0.375, 0.125)
KICK_WINDOW    = 2e-9
KICK_STEP      = 0.02e-9

# Stage benches: CLK as in the sampler bench, the operating point's holds
# open early in P2, inputs step after each sampling edge, residues read just
# before the CLK rise that ends their P2
RELEASE        = 1e-9
STEP_AFTER     = 5e-9
READ_LEAD      = 0.2e-9
STAGE_STEP     = 0.1e-9
# largest internal step of the table and supply benches, which read settled
# residues and a mean current (0.1 ns gave the same within 0.01 mV and 0.1 %)
STAGE_TMAX     = 1e-9
GAIN_LEVELS    = (-0.125, -0.125, 0.125)
# Largest step of the gain bench. 1 ns moved the SKY130 gain by 1.5e-4 at tt
# against reltol=1e-5, and by 5.9e-5 with reltol=1e-4.
GAIN_TMAX      = 0.3e-9
# Tolerance and operating point of the gain and settling benches. At
# ngspice's default reltol the gain was 1.1e-4 low at SKY130's ss_hot and
# 1.7e-4 low at SG13G2's tt against reltol=1e-5, and the settling error
# 0.018 % low at SKY130's ss_hot, 0.030 % low at SG13G2's tt and 0.153 %
# high at its ss_hot. The operating point skips the plain Newton attempt,
# which fails on both kits, and on SG13G2 gmin stepping too, which fails
# there before source stepping succeeds.
GAIN_RELTOL    = 1e-4
STAGE_OPTIONS  = "noopiter"
SOURCE_STEPPED = ("sg13g2",)

# Supply bench: full scale in turn, the first conversion not counted
SUPPLY_LEVELS  = (1.0, -1.0, 1.0, -1.0, 1.0)

# Table bench: the first reference's table 2, after one conversion that
# settles the stage
TABLE_LEVELS   = (TABLE[0][0], *(level for level, _, _ in TABLE))

# Settling bench: one P1, then P2 held; reads after ta in ns, the last the
# value that the held phase settles to
SETTLE_READS   = (4, 8, 12, 16)
SETTLE_FINAL   = 216
# ta after CLK's fall, at most, in ns: the drawn stage's clock lines put the
# rise of P2 4.1 to 5.5 ns after it, against 1.2 to 1.9 ns on the schematic
SETTLE_LATE    = 10
# Steps are kept short up to CLK's fall plus SETTLE_LATE and the last read
# before vfinal by a pacer source whose corners are breakpoints. ngspice
# cuts the step after a breakpoint to a tenth of the gap and lets each later
# step at most double, so the longest step between corners is 0.4 of the
# gap, 0.3 ns here. A largest step of 1 ns moved the figure by 0.04 % at
# ss_cold against 0.1 ns, and 0.3 ns by 0.001 %. The held phase after the
# pacer's last corner takes steps of up to SETTLE_TMAX. A pacer that began
# just before CLK's fall moved the SG13G2 figure by 0.044 % at ss_hot.
# The figure is a difference of about 10 uV on the residue, so it takes
# reltol=1e-5: at SKY130's ss_hot the paced form lay 0.004 % from the
# reference at reltol=1e-4 and 0.001 % at 1e-5.
SETTLE_PACE    = 0.75e-9
SETTLE_TMAX    = 5e-9
SETTLE_RELTOL  = 1e-5
PACER_CORNERS  = 1000

# Start-up bench: supplies, references and bias ramped from 0 over one
# ramp, ended before the first sampling edge, then full scale in turn
STARTUP_RAMP   = 20e-9
STARTUP_COUNT  = 30
STARTUP_RELTOL = 1e-4
STARTUP_TMAX   = 0.3e-9


def conversions(levels: tuple[float, ...]) -> list[dict[str, float]]:
    """Each conversion's input level in Vref, the time its input steps to it
    (after the previous sampling edge) and the time its residue is read."""
    sample = PERIOD * 3 / 4 - CLOCK_LEAD              # CLK's first fall
    return [{"level": level,
             "change": round(sample + (index - 1) * PERIOD + STEP_AFTER, 12),
             "read": round(sample + index * PERIOD + PERIOD / 2 - READ_LEAD, 12)}
            for index, level in enumerate(levels)]


def pacer(end: float, gap: float = SETTLE_PACE) -> list[tuple[float, int]]:
    """Corners of the pacer source, time and level: 0 and 1 in turn every gap
    from time 0 to the first corner at or after end."""
    if not (gap > 0 and end > 0 and math.isfinite(end)):
        raise BenchError(f"a pacer to {end:g} s every {gap:g} s")
    count = math.ceil(round(end / gap, 6))
    if count > PACER_CORNERS:
        raise BenchError(f"a pacer of {count} corners, more than {PACER_CORNERS}")
    return [(round(index * gap, 12), index % 2) for index in range(count + 1)]


# Swing search beyond the full-scale ends, in differential volts
SWING_STEP     = 0.1
SWING_STEPS    = 8


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceProbe:
    """A device as the deck labels it, its path in the bench, the count of devices it
    stands for, and the kit that names its operating-point values."""

    label: str
    path: str
    fingers: int
    model: str
    pdk: Pdk

    def probe(self, param: str) -> str:
        return self.pdk.probe(self.path, self.model, param)


def limit(limits: dict[str, Any], row: str, key: str) -> float:
    for spec in limits.get("spec", []):
        if spec.get("name") == row and key in spec:
            return float(spec[key])
    raise BenchError(f"no {key} for row {row} in the limits")


def _model(pdk: Pdk, polarity: Polarity) -> str:
    return pdk.nmos if polarity is Polarity.N else pdk.pmos


def probes(pdk: Pdk, ota: Ota, bias: Bias) -> list[DeviceProbe]:
    return [DeviceProbe(f"{instance}.{device.path}", f"{instance}.{device.path}", 1,
                        _model(pdk, device.polarity), pdk)
            for instance, block in (("xdut", ota), ("xbias", bias))
            for device in block.stacked()]


def signal(pdk: Pdk, ota: Ota) -> list[DeviceProbe]:
    return [DeviceProbe(device.role, f"xdut.{device.path}", device.count,
                        _model(pdk, device.polarity), pdk)
            for device in ota.signal()]


def block_loads_ff(stage: Stage) -> dict[str, float]:
    """Hand gate capacitance on each phase from the OTA, sub-ADC and DAC, in
    fF, each gate at its linear-region figure, the most that it shows.

    The OTA's CMFB switches put four NMOS on each of P1 and P2 and four PMOS
    on each complement. The sub-ADC takes P1EB on one inverter and P2 on a
    slow inverter and a NOR input, and the DAC takes P2B on three NOR inputs.
    Only the sampler takes P1E.
    """
    pdk = stage.pdk
    switch = gate_ff(pdk, stage.ota.switch)

    def logic(cell: Inverter | Nor2) -> float:
        return gate_ff(pdk, cell.n) + gate_ff(pdk, cell.p)

    return {"P1": 4 * switch, "P1B": 4 * switch, "P1E": 0.0,
            "P1EB": logic(stage.subadc.gate),
            "P2": 4 * switch + logic(stage.subadc.slow) + logic(stage.subadc.nor),
            "P2B": 4 * switch + 3 * logic(stage.dac.nor)}


def sampler_loads_ff(sampler: Sampler) -> dict[str, float]:
    """Hand gate capacitance of the sampler on each phase, in fF: four input
    switches and the reset gate on P1, two flip switches on P2, and the
    summing switches on P1E."""
    pdk = sampler.pdk
    # a bootstrapped switch's CK and CKB each take two of its small devices
    boosted = 2 * gate_ff(pdk, sampler.input_switch.device)
    reset = sampler.reset
    if sampler.boosted_summing:
        early = early_b = 2 * boosted
    else:
        early = 2 * gate_ff(pdk, sampler.summing.n, sampler.summing.n_fingers)
        early_b = 2 * gate_ff(pdk, sampler.summing.p, sampler.summing.p_fingers)
    return {"P1": 4 * boosted + gate_ff(pdk, reset.n, reset.n_fingers),
            "P1B": 4 * boosted + gate_ff(pdk, reset.p, reset.p_fingers),
            "P1E": early, "P1EB": early_b, "P2": 2 * boosted, "P2B": 2 * boosted}


def phase_loads(stage: Stage) -> dict[str, dict[str, float]]:
    """The capacitors of the clockgen bench, net to fF: the OTA, sub-ADC and
    DAC on this stage's phases, beside the deck's sampler instance, and the
    whole next stage by hand on its own phases (q1 for P1 and so on)."""
    others = block_loads_ff(stage)
    sampler = sampler_loads_ff(stage.sampler)
    this = {phase.lower(): round(load, 3) for phase, load in others.items() if load}
    following = {"q" + phase[1:].lower(): round(load + sampler[phase], 3)
                 for phase, load in others.items()}
    return {"this": this, "next": following}


def noise_points(seed: int, step: float = NOISE_STEP, span: float = NOISE_SPAN) -> str:
    """PWL pairs of unit Gaussian values every step over span, from seed."""
    count = int(round(span / step)) + 1
    values = np.random.default_rng(seed).standard_normal(count)
    pairs = [f"{index * step:.6g} {value:.6f}" for index, value in enumerate(values)]
    return "\n".join("+ " + " ".join(pairs[start:start + 6])
                      for start in range(0, len(pairs), 6))


def context(pdk: Pdk, ota: Ota, bias: Bias, limits: dict[str, Any]) -> dict[str, Any]:
    vref = float(pdk.vref)
    stage = stage_cells(pdk)
    sampler = stage.sampler
    gain_conversions = conversions(GAIN_LEVELS)
    supply_conversions = conversions(SUPPLY_LEVELS)
    table_conversions = conversions(TABLE_LEVELS)
    table_stop = round(table_conversions[-1]["read"] + 1e-9, 12)
    startup_conversions = conversions(tuple(1.0 if index % 2 == 0 else -1.0
                                            for index in range(STARTUP_COUNT)))
    if STARTUP_RAMP >= PERIOD * 3 / 4 - CLOCK_LEAD:
        raise BenchError(f"a start-up ramp of {STARTUP_RAMP * 1e9:g} ns reaches past the "
                         "first sampling edge")
    settle_fall = round(PERIOD * 3 / 4 - CLOCK_LEAD, 12)
    corners = pacer(settle_fall + (SETTLE_LATE + SETTLE_READS[-1]) * 1e-9)
    if table_stop > NOISE_SPAN:
        raise BenchError(f"the table bench runs {table_stop * 1e9:g} ns, beyond the "
                         f"{NOISE_SPAN * 1e9:g} ns of its noise source")
    sample_first = round((SAMPLE_SKIP + SAMPLE_READ) * PERIOD, 12)
    sampler_stop = round(sample_first + (SAMPLES - 1) * PERIOD + SAMPLE_TAIL, 12)
    if sampler_stop > NOISE_SPAN:
        raise BenchError(f"the sampler bench runs {sampler_stop * 1e9:g} ns, beyond the "
                         f"{NOISE_SPAN * 1e9:g} ns of its noise source")
    return {
        "kit": pdk.name, "vcm": float(pdk.vcm), "vcmi": float(pdk.vcmi), "vref": vref,
        "ibias": bias.current, "period": PERIOD, "edge": EDGE, "width": WIDTH,
        "p1_rise": P1_RISE, "p2_fall": P2_FALL, "tstep": TSTEP, "hold_tmax": HOLD_TMAX,
        "tstop": PERIODS * PERIOD,
        "drift_periods": DRIFT_PERIODS, "load": AmplifyLoad(),
        "gain_floor": limit(limits, "ota_dc_gain", "min"),
        "swing_targets": [round(vref + step * SWING_STEP, 6) for step in range(SWING_STEPS)],
        "stacked": probes(pdk, ota, bias), "signal": signal(pdk, ota),
        "clock_edge": CLOCK_EDGE, "clock_step": CLOCK_STEP, "clock_periods": CLOCK_PERIODS,
        "clock_loads": phase_loads(stage),
        "flip_gate": "\n".join(replace(stage.clock.gate, name="flip").circuit().lines()),
        "vrefp": float(pdk.vrefp), "vrefn": float(pdk.vrefn),
        "samples": SAMPLES, "carrier_bin": CARRIER_BIN,
        "sample_step": SAMPLE_STEP, "sample_first": sample_first, "sample_tmax": SAMPLE_TMAX,
        "tone_hz": CARRIER_BIN / SAMPLES / PERIOD,
        "tone_amplitude": vref * 10 ** (TONE_DBFS / 20),
        "noise_step": NOISE_STEP, "clock_lead": CLOCK_LEAD, "sampler_stop": sampler_stop,
        "noise_p": noise_points(NOISE_SEEDS[0]), "noise_n": noise_points(NOISE_SEEDS[1]),
        "noise_span": NOISE_SPAN, "side_ff": round(sampler.side_ff(), 6),
        "held_gates": [f"xdut.x{name.lower()}.gate" for name in sampler.switches()],
        "search": search_plan(vref), "search_step": SEARCH_STEP, "search_tmax": SEARCH_TMAX,
        "search_options": SEARCH_OPTIONS,
        "search_p2": SEARCH_P2, "decide_ns": DECIDE_NS, "vdd_half": float(pdk.vdd) / 2,
        "dac_cases": dac_cases(), "dac_settle": DAC_SETTLE,
        "dac_loads": {net.lower(): round(load, 3)
                      for net, load in sampler.control_loads_ff().items()},
        "dac_code_ff": DAC_CODE_FF, "dac_step": DAC_STEP,
        "dac_stop": round(PERIOD * 3 / 4 - CLOCK_LEAD + len(DAC_PAIRS) * PERIOD, 12),
        "kick_levels": KICK_LEVELS, "kick_window": KICK_WINDOW, "kick_step": KICK_STEP,
        "kick_stop": round(PERIOD * 3 / 4 - CLOCK_LEAD + (len(KICK_LEVELS) - 0.25) * PERIOD, 12),
        "ktc_periods": KTC_PERIODS, "ktc_fstart": KTC_FSTART, "ktc_fstop": KTC_FSTOP,
        "next_ff": round(stage.next_stage_ff(), 6), "release": RELEASE, "step_after": STEP_AFTER,
        "read_lead": READ_LEAD, "stage_step": STAGE_STEP, "stage_tmax": STAGE_TMAX,
        "gain_tmax": GAIN_TMAX, "gain_reltol": GAIN_RELTOL, "gain_levels": GAIN_LEVELS,
        "stage_options": STAGE_OPTIONS + (" gminsteps=0" if pdk.name in SOURCE_STEPPED else ""),
        "gain_conversions": gain_conversions,
        "gain_stop": round(gain_conversions[-1]["read"] + 1e-9, 12),
        "supply_levels": SUPPLY_LEVELS, "supply_conversions": supply_conversions,
        "supply_from": round(PERIOD / 4 - CLOCK_LEAD + PERIOD, 12),
        "supply_stop": round(PERIOD / 4 - CLOCK_LEAD + len(SUPPLY_LEVELS) * PERIOD, 12),
        "table_levels": TABLE_LEVELS, "table_conversions": table_conversions,
        "table_stop": table_stop,
        "startup_conversions": startup_conversions, "startup_ramp": STARTUP_RAMP,
        "startup_reltol": STARTUP_RELTOL, "startup_tmax": STARTUP_TMAX,
        "startup_stop": round(startup_conversions[-1]["read"] + 1e-9, 12),
        "settle_reads": list(SETTLE_READS), "settle_final": SETTLE_FINAL,
        "settle_rise": round(PERIOD / 4 - CLOCK_LEAD, 12),
        "settle_fall": settle_fall, "settle_tmax": SETTLE_TMAX, "settle_pace": SETTLE_PACE,
        "settle_reltol": SETTLE_RELTOL,
        "settle_stop": round(settle_fall + (SETTLE_FINAL + SETTLE_LATE) * 1e-9, 12),
        "settle_pacer": " ".join(f"{time:.12g} {level}" for time, level in corners),
        "settle_paced": corners[-1][0],
    }


def render(pdk: Pdk, ota: Ota, bias: Bias, source: Path, out: Path) -> list[Path]:
    """Write out/NAME.sp for every bench; limits come from source/../signoff."""
    limits_path = source.parent / "signoff" / f"stage-{pdk.name}.limits.toml"
    try:
        limits = tomllib.loads(limits_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits_path}: {error}") from None
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(source),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = context(pdk, ota, bias, limits)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = out / f"{name}.sp"
        try:
            text = environment.get_template(f"{name}.sp").render(values)
        except jinja2.TemplateError as error:
            raise BenchError(f"{source / name}.sp: {error}") from None
        path.write_text(text)
        written.append(path)
    return written
