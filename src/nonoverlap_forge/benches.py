# ----------------------------------------------------------------------------
# benches.py : render the jinja2 benches for one kit
# ----------------------------------------------------------------------------
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import jinja2

from .devices import Polarity
from .pdk import Pdk
from .stage import AmplifyLoad, Bias, Ota

BENCHES = ("ota_dc", "loop", "headroom", "clockgen")

# Clock of the OTA benches, 25 MS/s, P2 first
PERIOD     = 40e-9
EDGE       = 0.2e-9
WIDTH      = 19e-9
P2_FALL    = 19.3e-9
P1_RISE    = 20e-9

# Transient that settles the CMFB before the hold
TSTEP          = 0.1e-9
PERIODS        = 30
DRIFT_PERIODS  = 5

# Clock generator bench: CLK edges, time step, periods and the load on each phase
CLOCK_EDGE     = 0.1e-9
CLOCK_STEP     = 0.01e-9
CLOCK_PERIODS  = 4
CLOCK_LOAD_FF  = 100.0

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


def context(pdk: Pdk, ota: Ota, bias: Bias, limits: dict[str, Any]) -> dict[str, Any]:
    vref = float(pdk.vref)
    return {
        "kit": pdk.name, "vcm": float(pdk.vcm), "vcmi": float(pdk.vcmi), "vref": vref,
        "ibias": bias.current, "period": PERIOD, "edge": EDGE, "width": WIDTH,
        "p1_rise": P1_RISE, "p2_fall": P2_FALL, "tstep": TSTEP, "tstop": PERIODS * PERIOD,
        "drift_periods": DRIFT_PERIODS, "load": AmplifyLoad(),
        "gain_floor": limit(limits, "ota_dc_gain", "min"),
        "swing_targets": [round(vref + step * SWING_STEP, 6) for step in range(SWING_STEPS)],
        "stacked": probes(pdk, ota, bias), "signal": signal(pdk, ota),
        "clock_edge": CLOCK_EDGE, "clock_step": CLOCK_STEP, "clock_periods": CLOCK_PERIODS,
        "clock_load_ff": CLOCK_LOAD_FF,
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
