# ----------------------------------------------------------------------------
# pdk.py : process data for SKY130 and SG13G2
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

from .units import Volts


class PdkError(LookupError):
    """A layer, rule or device that a PDK does not define."""


@dataclass(frozen=True)
class Rule:
    name: str       # rule name in the PDK's design-rule manual
    nm: int
    about: str


@dataclass(frozen=True)
class Pdk:
    name: str
    kit: str                                  # name that signoff and $PDK_ROOT use
    grid_nm: int
    vdd: Volts
    vref: Volts
    vcm: Volts
    vcmi: Volts
    nmos: str
    pmos: str
    mim: str
    circuits: bool = False                    # the library writes this kit's block circuits
    multipliers: tuple[str, ...] = ("m",)     # instance parameters that multiply a device
    mos_probe: str = "@m.{path}[{param}]"     # ngspice name of a MOS operating-point value
    probe_names: dict[str, str] = field(default_factory=dict)   # the kit's name of a value
    um_suffix: str = ""                       # what a length in um takes in the kit's netlists
    # the MIM model's nominal capacitance: area density, the growth of each
    # side from drawn to electrical, and the density along the perimeter
    mim_ff_um2: float = 0.0
    mim_grow_um: float = 0.0
    mim_ff_um: float = 0.0
    # thin-oxide gate capacitance per area and gate overlap per width and side
    cox_ff_um2: float = 0.0
    overlap_ff_um: float = 0.0
    layer_properties: str = ""                # KLayout's layer colours, under $PDK_ROOT
    layers: dict[str, tuple[int, int]] = field(default_factory=dict)
    rules: dict[str, Rule] = field(default_factory=dict)

    @property
    def vrefp(self) -> Volts:
        return Volts(round(self.vcm + self.vref / 2, 6))

    @property
    def vrefn(self) -> Volts:
        return Volts(round(self.vcm - self.vref / 2, 6))

    @property
    def drawable(self) -> bool:
        return bool(self.layers) and bool(self.rules)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise PdkError(f"{self.name}: no layer '{name}'") from None

    def rule(self, key: str) -> Rule:
        try:
            return self.rules[key]
        except KeyError:
            raise PdkError(f"{self.name}: no rule '{key}'") from None

    def nm(self, key: str) -> int:
        return self.rule(key).nm

    def probe(self, path: str, model: str, param: str) -> str:
        """ngspice name of an operating-point value (gm, gds, gmbs, cdd, css, cgg,
        vds, vdsat) of the MOS device at path."""
        return self.mos_probe.format(path=path, model=model,
                                     param=self.probe_names.get(param, param))


def _rules(*rows: tuple[str, str, int, str]) -> dict[str, Rule]:
    return {key: Rule(name, value, about) for key, name, value, about in rows}


# ============================================================================
# SKY130
# ============================================================================
# Rule names and values from the SkyWater SKY130 periphery design rules.

SKY130_LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "npc":       (95, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "li":        (67, 20),
    "li.label":  (67, 5),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "met1.label": (68, 5),
    "met1.pin":  (68, 16),
    "via":       (68, 44),
    "met2":      (69, 20),
    "met2.label": (69, 5),
    "met2.pin":  (69, 16),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "met3.label": (70, 5),
    "met3.pin":  (70, 16),
    "via3":      (70, 44),
    "capm":      (89, 44),
    "met4":      (71, 20),
    "met4.label": (71, 5),
    "met4.pin":  (71, 16),
    "boundary":  (235, 4),
}

SKY130_RULES = _rules(
    # key                   rule          nm     about
    ("diff.width",          "difftap.1",  150,   "diffusion width"),
    ("gate.width",          "difftap.2",  420,   "transistor width"),
    ("diff.space",          "difftap.3",  270,   "diffusion and tap spacing"),
    ("tap.width",           "difftap.1",  150,   "tap width"),
    ("nwell.pdiff",         "difftap.8",  180,   "nwell enclosure of P+ diffusion"),
    ("nwell.ntap",          "difftap.10", 180,   "nwell enclosure of N+ tap"),
    ("nwell.ndiff",         "difftap.9",  340,   "N+ diffusion spacing to nwell"),
    ("nwell.width",         "nwell.1",    840,   "nwell width"),
    ("poly.width",          "poly.1a",    150,   "poly width and gate length"),
    ("poly.space",          "poly.2",     210,   "poly spacing"),
    ("poly.diff",           "poly.4",     75,    "poly on field spacing to diffusion"),
    ("poly.sd",             "poly.7",     250,   "diffusion extension beyond gate"),
    ("poly.endcap",         "poly.8",     130,   "poly extension beyond diffusion"),
    ("licon.size",          "licon.1",    170,   "licon width"),
    ("licon.space",         "licon.2",    170,   "licon spacing"),
    ("licon.diff",          "licon.5a",   40,    "diffusion enclosure of licon"),
    ("licon.diff.one",      "licon.5c",   60,    "diffusion enclosure of licon, one direction"),
    ("licon.tap.one",       "licon.7",    120,   "tap enclosure of licon, one direction"),
    ("licon.poly",          "licon.8",    50,    "poly enclosure of licon"),
    ("licon.poly.one",      "licon.8a",   80,    "poly enclosure of licon, one direction"),
    ("licon.gate",          "licon.11",   55,    "diffusion licon spacing to gate"),
    ("licon.poly.diff",     "licon.14",   190,   "poly licon spacing to diffusion"),
    ("licon.poly.pdiff",    "licon.9",    235,   "poly licon spacing to P+ diffusion, with psd.5a"),
    ("npc.licon",           "licon.15",   100,   "npc enclosure of poly licon"),
    ("npc.width",           "npc.1",      270,   "npc width"),
    ("li.width",            "li.1",       170,   "li width"),
    ("li.space",            "li.3",       170,   "li spacing"),
    ("li.licon.one",        "li.5",       80,    "li enclosure of licon, one direction"),
    ("li.area",             "li.6",       56100, "li area, nm2"),
    ("mcon.size",           "ct.1",       170,   "mcon width"),
    ("mcon.space",          "ct.2",       190,   "mcon spacing"),
    ("met1.mcon",           "m1.4",       30,    "met1 enclosure of mcon"),
    ("met1.mcon.one",       "m1.5",       60,    "met1 enclosure of mcon, one direction"),
    ("met1.width",          "m1.1",       140,   "met1 width"),
    ("met1.space",          "m1.2",       140,   "met1 spacing"),
    ("met1.area",           "m1.6",       83000, "met1 area, nm2"),
    ("via.size",            "via.1a",     150,   "via width"),
    ("via.space",           "via.2",      170,   "via spacing"),
    ("met1.via",            "via.4a",     55,    "met1 enclosure of via"),
    ("met1.via.one",        "via.5a",     85,    "met1 enclosure of via, one direction"),
    ("met2.width",          "m2.1",       140,   "met2 width"),
    ("met2.space",          "m2.2",       140,   "met2 spacing"),
    ("met2.via",            "m2.4",       55,    "met2 enclosure of via"),
    ("met2.via.one",        "m2.5",       85,    "met2 enclosure of via, one direction"),
    ("met2.area",           "m2.6",       67600, "met2 area, nm2"),
    ("met2.via2",           "via2.4",     40,    "met2 enclosure of via2"),
    ("met2.via2.one",       "via2.4a",    85,    "met2 enclosure of via2, one direction"),
    ("via2.size",           "via2.1a",    200,   "via2 width"),
    ("via2.space",          "via2.2",     200,   "via2 spacing"),
    ("met3.via2",           "met3.4",     65,    "met3 enclosure of via2"),
    ("met3.width",          "met3.1",     300,   "met3 width"),
    ("met3.space",          "met3.2",     300,   "met3 spacing"),
    ("met3.wide.space",     "met3.3d",    400,   "met3 spacing to met3 wider than 3 um"),
    ("met3.area",           "met3.6",     240000, "met3 area, nm2"),
    ("via3.size",           "via3.1",     200,   "via3 width"),
    ("via3.space",          "via3.2",     200,   "via3 spacing"),
    ("met3.via3",           "via3.4",     60,    "met3 enclosure of via3"),
    ("met3.via3.one",       "via3.5",     90,    "met3 enclosure of via3, one direction"),
    ("met4.via3",           "met4.3",     65,    "met4 enclosure of via3"),
    ("met4.width",          "met4.1",     300,   "met4 width"),
    ("met4.space",          "met4.2",     300,   "met4 spacing"),
    ("met4.area",           "met4.4a",    240000, "met4 area, nm2"),
    ("capm.space",          "capm.2a",    840,   "MIM top plate spacing"),
    ("capm.plate.space",    "capm.2b",    1200,  "spacing of MIM bottom plates"),
    ("capm.met3",           "capm.3",     140,   "met3 enclosure of the MIM top plate"),
    ("capm.via3",           "capm.4",     140,   "MIM top plate enclosure of via3"),
    ("capm.via3.space",     "capm.5",     140,   "MIM top plate spacing to via3"),
    ("capm.via2.space",     "capm.8",     100,   "MIM top plate spacing to via2"),
    # Magic's full rules ask 1.34 um where the kit's KLayout deck asks 0.5 um
    ("capm.met3.space",     "capm.11",    1340,  "MIM top plate spacing to other met3"),
    ("nwell.space",         "nwell.2a",   1270,  "nwell spacing"),
    ("implant.diff",        "nsd.5a",     125,   "N+ and P+ implant enclosure of diffusion"),
    ("implant.width",       "nsd.1",      380,   "N+ and P+ implant width"),
    ("implant.space",       "nsd.2",      380,   "N+ and P+ implant spacing"),
    ("mim.width",           "capm.1",     1000,  "MIM top plate width"),
)

sky130 = Pdk(
    name="sky130",
    kit="sky130",
    grid_nm=5,
    vdd=Volts(1.8),
    vref=Volts(0.8),
    vcm=Volts(0.9),
    vcmi=Volts(1.2),
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    mim="sky130_fd_pr__cap_mim_m3_1",
    circuits=True,
    # sw_cap_mim_ca and sw_cap_mim_dw of the kit's nominal capacitor parameters
    mim_ff_um2=2.0,
    mim_grow_um=0.15,
    # nfet_01v8: epsrox 3.9 over toxe 4.148 nm, cgso and cgdo 0.245 fF/um
    cox_ff_um2=8.33,
    overlap_ff_um=0.245,
    # m multiplies the device, mult scales the kit's mismatch term by 1/sqrt(mult)
    multipliers=("m", "mult"),
    mos_probe="@m.{path}.m{model}[{param}]",
    layer_properties="sky130A/libs.tech/klayout/tech/sky130A.lyp",
    layers=SKY130_LAYERS,
    rules=SKY130_RULES,
)

# ============================================================================
# SG13G2
# ============================================================================
# Electrical values and the device rules that the schematics need; the drawing
# rules come with the SG13G2 layouts. Rule names from the IHP SG13G2 layout rules.

SG13G2_RULES = _rules(
    # key                   rule          nm     about
    ("gate.width",          "Activ.a",    150,   "transistor width"),
    ("poly.width",          "Gat.a",      130,   "gate length"),
    ("mim.width",           "MIM.a",      1140,  "MIM width"),
)

sg13g2 = Pdk(
    name="sg13g2",
    kit="ihp-sg13g2",
    grid_nm=5,
    vdd=Volts(1.2),
    vref=Volts(0.5),
    vcm=Volts(0.6),
    vcmi=Volts(0.9),
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    mim="cap_cmim",
    circuits=True,
    # CJ (cap_carea) and CJSW of the kit's cmim_core model at the typical corner
    mim_ff_um2=1.5,
    mim_ff_um=0.04,
    # sg13_lv_nmos: epsroxo 3.9 over toxo 2.24 nm, and lov 29.4 nm of overlap
    # under toxovo 2 nm
    cox_ff_um2=15.4,
    overlap_ff_um=0.51,
    # the kit's devices are subcircuits around a PSP 103 model named N<model>
    mos_probe="@n.{path}.n{model}[{param}]",
    probe_names={"gmbs": "gmb", "vdsat": "vdss"},
    um_suffix="u",
    layer_properties="ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    rules=SG13G2_RULES,
)

PDKS = {pdk.name: pdk for pdk in (sky130, sg13g2)}


def get(name: str) -> Pdk:
    try:
        return PDKS[name]
    except KeyError:
        known = ", ".join(sorted(PDKS))
        raise PdkError(f"unknown PDK '{name}' (known: {known})") from None
