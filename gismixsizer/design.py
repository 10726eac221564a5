"""Design point and sizing files"""

import math
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


PULSE_KEYS = (
    ("emitters", int),
    ("pmos_width_um", float),
    ("pmos_fingers", int),
    ("base_cap_um", float),
    ("gate_cap_um", float),
    ("decoupling_cap_um", float),
    ("resistor_width_um", float),
    ("base_resistor_um", float),
    ("gate_resistor_um", float),
    ("control_resistor_um", float),
    ("offset_resistor_um", float),
    ("replica_width_um", float),
    ("replica_resistor_um", float),
    ("floor_width_um", float),
    ("floor_resistor_um", float),
    ("floor_cap_um", float),
    ("vctrl_v", float),
)

COMMON_MODE_KEYS = (
    ("resistor_width_um", float),
    ("divider_top_um", float),
    ("divider_bottom_um", float),
    ("decoupling_cap_um", float),
    ("if_resistor_um", float),
    ("rf_resistor_um", float),
)

BUFFER_KEYS = (
    ("hold_cap_um", float),
    ("coupling_cap_um", float),
    ("base_resistor_um", float),
    ("emitters", int),
    ("sink_width_um", float),
    ("sink_fingers", int),
    ("sink_length_um", float),
    ("reference_resistor_um", float),
    ("reference_width_um", float),
)


class DesignError(Exception):
    """A design point or sizing file that can't be used."""


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not readable as TOML ({error})") from None


def require(table, dotted, path, kind=float):
    """Return the value at a dotted key, or fail naming the key and the file."""
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise DesignError(f"{path}: missing key '{dotted}'")
        value = value[part]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{path}: key '{dotted}' must be {kind.__name__}, not {value!r}")
    return value


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    return Path(root)


def check_kit(kit, path):
    """Fail unless the kit lies under PDK_ROOT with its ngspice models."""
    models = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise DesignError(f"{path}: kit '{kit}' is not installed under PDK_ROOT ({pdk_root()})")
    return kit


class Design:
    """The design point of a band with the sizing chosen for it."""

    def __init__(self, sizing_path):
        self.sizing_path = Path(sizing_path)
        self.sizing = load_toml(self.sizing_path)
        band_name = require(self.sizing, "band", self.sizing_path, str)
        self.band_path = (ROOT / band_name) if not Path(band_name).is_absolute() else Path(band_name)
        self.band = load_toml(self.band_path)

        self.kit = check_kit(require(self.sizing, "kit", self.sizing_path, str), self.sizing_path)
        band_kit = require(self.band, "kit", self.band_path, str)
        if band_kit != self.kit:
            raise DesignError(f"{self.sizing_path}: kit '{self.kit}' differs from '{band_kit}' of {self.band_path}")

        self.f_rf = require(self.band, "frequency.rf_ghz", self.band_path) * 1e9
        self.f_lo = require(self.band, "frequency.lo_ghz", self.band_path) * 1e9
        self.f_if = require(self.band, "frequency.if_ghz", self.band_path) * 1e9
        self.harmonic = require(self.band, "frequency.harmonic", self.band_path, int)
        self.v_cm = require(self.band, "bias.v_cm", self.band_path)
        self.rf_source_ohm = require(self.band, "rf.source_ohm", self.band_path)
        self.rf_emf = require(self.band, "rf.emf_mv", self.band_path) * 1e-3
        if abs(self.harmonic * self.f_lo + self.f_if - self.f_rf) > 1e3:
            raise DesignError(f"{self.band_path}: rf_ghz is not harmonic * lo_ghz + if_ghz")

        # Band points, each with its LO retuned to hold the IF
        points = require(self.band, "band.points_ghz", self.band_path, list)
        if not points or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in points):
            raise DesignError(f"{self.band_path}: band.points_ghz must be a list of numbers")
        self.band_points = [float(value) * 1e9 for value in points]
        if any(after <= before for before, after in zip(self.band_points, self.band_points[1:])):
            raise DesignError(f"{self.band_path}: band.points_ghz must rise")
        if not self.band_points[0] > self.f_if * (self.harmonic + 1):
            raise DesignError(f"{self.band_path}: every band point must lie above (harmonic + 1) * if_ghz")
        edges = require(self.band, "band.edges_ghz", self.band_path, list)
        if (len(edges) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in edges)
                or abs(self.band_points[0] - edges[0] * 1e9) > 1e3 or abs(self.band_points[-1] - edges[1] * 1e9) > 1e3):
            raise DesignError(f"{self.band_path}: band.points_ghz must start and end on band.edges_ghz")

        # VCTRL range of the optimiser and of the VCTRL bench
        bounds = require(self.band, "bounds.vctrl_v", self.band_path, list)
        if (len(bounds) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                        for value in bounds) or not 0 < bounds[0] < bounds[1]):
            raise DesignError(f"{self.band_path}: bounds.vctrl_v must be two rising positive numbers")
        self.vctrl_bounds = (float(bounds[0]), float(bounds[1]))

        path = self.sizing_path
        self.switch_width = require(self.sizing, "quad.switch_width_um", path)
        self.halves = require(self.sizing, "quad.halves", path, int)
        self.fingers = require(self.sizing, "quad.fingers_per_half", path, int)
        self.length = require(self.sizing, "quad.length_um", path)
        self.hold_cap = require(self.sizing, "hold.cap_ff", path) * 1e-15
        self.hold_leak = require(self.sizing, "hold.leak_kohm", path) * 1e3
        self.duty = require(self.sizing, "quad_bench.duty", path)
        self.rise = require(self.sizing, "quad_bench.rise_ps", path) * 1e-12
        self.gate_low = require(self.sizing, "quad_bench.gate_low_v", path)
        self.gate_high = require(self.sizing, "quad_bench.gate_high_v", path)
        self.pulse = {name: require(self.sizing, f"pulse.{name}", path, kind) for name, kind in PULSE_KEYS}
        self.vctrl = self.pulse["vctrl_v"]
        self.common_mode = {name: require(self.sizing, f"common_mode.{name}", path, kind)
                            for name, kind in COMMON_MODE_KEYS}
        self.buffer = {name: require(self.sizing, f"if_buffer.{name}", path, kind) for name, kind in BUFFER_KEYS}

        if self.halves < 2 or self.halves % 2:
            raise DesignError(f"{path}: quad.halves must be an even number of at least 2, not {self.halves}")
        if self.fingers < 1:
            raise DesignError(f"{path}: quad.fingers_per_half must be at least 1")
        if self.switch_width <= 0 or self.length < 0.13:
            raise DesignError(f"{path}: quad width must be positive and length at least 0.13 um")
        if not (self.hold_leak > 0 and math.isfinite(self.hold_leak)):
            raise DesignError(f"{path}: hold.leak_kohm must be positive and finite")
        for name, kind in PULSE_KEYS:
            if not self.pulse[name] > 0 or not math.isfinite(self.pulse[name]):
                raise DesignError(f"{path}: pulse.{name} must be positive and finite, not {self.pulse[name]}")
        for table, keys, values in (("common_mode", COMMON_MODE_KEYS, self.common_mode),
                                    ("if_buffer", BUFFER_KEYS, self.buffer)):
            for name, kind in keys:
                if not values[name] > 0 or not math.isfinite(values[name]):
                    raise DesignError(f"{path}: {table}.{name} must be positive and finite, not {values[name]}")
        if self.buffer["sink_length_um"] < 0.13:
            raise DesignError(f"{path}: if_buffer.sink_length_um must be at least 0.13 um")
        if not self.pulse["vctrl_v"] < require(self.band, "bias.vdd", self.band_path):
            raise DesignError(f"{path}: pulse.vctrl_v must lie below the band's VDD")
        if not self.vctrl_bounds[0] <= self.pulse["vctrl_v"] <= self.vctrl_bounds[1]:
            raise DesignError(f"{path}: pulse.vctrl_v must lie within the band's bounds.vctrl_v")
        if not 0 < self.duty < 1 or self.rise < 0:
            raise DesignError(f"{path}: quad_bench duty must lie in (0, 1) and rise_ps must not be negative")

    @property
    def half_width(self):
        return self.switch_width / self.halves

    @property
    def finger_width(self):
        return self.half_width / self.fingers
