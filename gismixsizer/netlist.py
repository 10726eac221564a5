"""Cell netlists and bench parameters"""

import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from .design import ROOT, Design, DesignError

TEMPLATES = ROOT / "templates"


def _number(value):
    return f"{value:.6g}"


def _exact(value):
    """A parameter with six digits where they carry it exactly, else with twelve (fLO = 64/3 GHz)."""
    short = _number(value)
    return short if float(short) == value else f"{value:.12g}"


def _shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def quad_context(design):
    finger = design.finger_width
    if abs(round(finger * 100) - finger * 100) > 1e-6:
        raise DesignError(f"{design.sizing_path}: finger width {finger:.4f} um is not a multiple of 10 nm")
    return {
        "sizing_path": _shown(design.sizing_path),
        "halves": [chr(ord("a") + index) for index in range(design.halves)],
        "half_width": _number(design.half_width),
        "length": _number(design.length),
        "fingers": design.fingers,
        "dummy_width": _number(finger),
        "dummies": ["L", "C", "R"],
    }


def pulse_context(design):
    values = design.pulse
    return {
        "sizing_path": _shown(design.sizing_path),
        "emitters": values["emitters"],
        "pmos_width": _number(values["pmos_width_um"]),
        "pmos_fingers": values["pmos_fingers"],
        "length": _number(design.length),
        "base_cap": _number(values["base_cap_um"]),
        "gate_cap": _number(values["gate_cap_um"]),
        "decoupling_cap": _number(values["decoupling_cap_um"]),
        "resistor_width": _number(values["resistor_width_um"]),
        "base_resistor": _number(values["base_resistor_um"]),
        "gate_resistor": _number(values["gate_resistor_um"]),
        "control_resistor": _number(values["control_resistor_um"]),
        "offset_resistor": _number(values["offset_resistor_um"]),
        "replica_width": _number(values["replica_width_um"]),
        "replica_resistor": _number(values["replica_resistor_um"]),
        "floor_width": _number(values["floor_width_um"]),
        "floor_resistor": _number(values["floor_resistor_um"]),
        "floor_cap": _number(values["floor_cap_um"]),
    }


def buffer_context(design):
    common = design.common_mode
    values = design.buffer
    return {
        "sizing_path": _shown(design.sizing_path),
        "resistor_width": _number(common["resistor_width_um"]),
        "divider_top": _number(common["divider_top_um"]),
        "divider_bottom": _number(common["divider_bottom_um"]),
        "vcm_cap": _number(common["decoupling_cap_um"]),
        "if_resistor": _number(common["if_resistor_um"]),
        "hold_cap": _number(values["hold_cap_um"]),
        "coupling_cap": _number(values["coupling_cap_um"]),
        "base_resistor": _number(values["base_resistor_um"]),
        "emitters": values["emitters"],
        "sink_width": _number(values["sink_width_um"]),
        "sink_fingers": values["sink_fingers"],
        "sink_length": _number(values["sink_length_um"]),
        "reference_resistor": _number(values["reference_resistor_um"]),
        "reference_width": _number(values["reference_width_um"]),
    }


def mixer_context(design):
    common = design.common_mode
    return {
        "sizing_path": _shown(design.sizing_path),
        "resistor_width": _number(common["resistor_width_um"]),
        "rf_resistor": _number(common["rf_resistor_um"]),
    }


def render(template_name, context):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template_name).render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{template_name}: {error}") from None


def render_patched(patch, template_name, context):
    """Render a template from a copy of templates/ and layout/ with a planted fault's patch applied."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for name in ("templates", "layout"):
            shutil.copytree(ROOT / name, copy / name)
        completed = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        if completed.returncode != 0:
            raise DesignError(f"{Path(patch).name} does not apply: {completed.stdout.strip()}")
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(copy / "templates"),
                                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        try:
            return environment.get_template(template_name).render(**context)
        except jinja2.TemplateError as error:
            raise DesignError(f"{template_name} with {Path(patch).name}: {error}") from None


def bench_parameters(design):
    """Return the .param lines that every bench loads."""
    values = {
        "f_rf": design.f_rf,
        "f_lo": design.f_lo,
        "f_if": design.f_if,
        "harmonic": design.harmonic,
        "v_cm": design.v_cm,
        "r_source": design.rf_source_ohm,
        "e_rf": design.rf_emf,
        "c_hold": design.hold_cap,
        "quad_duty": design.duty,
        "quad_rise": design.rise,
        "gate_low": design.gate_low,
        "gate_high": design.gate_high,
        "vctrl": design.vctrl,
        "vctrl_low": design.vctrl_bounds[0],
        "vctrl_high": design.vctrl_bounds[1],
        "band_points": len(design.band_points),
    }
    values.update({f"band_rf_{index}": value for index, value in enumerate(design.band_points, start=1)})
    lines = [
        "* Bench parameters of the sizing",
        f"* Rendered by gismixsizer.netlist from {_shown(design.sizing_path)} and {_shown(design.band_path)}; do not edit.",
    ]
    lines += [f".param {name} = {_exact(value)}" for name, value in values.items()]
    lines.append("* The band's RF points, for the band bench's control loop")
    lines += [f".csparam band_rf_{index} = {{band_rf_{index}}}" for index in range(1, len(design.band_points) + 1)]
    return "\n".join(lines) + "\n"


def write_all(sizing_path, build):
    """Render every cell netlist and the parameter file into build/."""
    design = Design(sizing_path)
    build = Path(build)
    written = []

    netlists = build / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    quad = netlists / "vband_switch_quad.spice"
    quad.write_text(render("vband_switch_quad.spice.j2", quad_context(design)))
    written.append(quad)
    generator = netlists / "vband_pulse_generator.spice"
    generator.write_text(render("vband_pulse_generator.spice.j2", pulse_context(design)))
    written.append(generator)
    buffer = netlists / "vband_if_buffer.spice"
    buffer.write_text(render("vband_if_buffer.spice.j2", buffer_context(design)))
    written.append(buffer)
    mixer = netlists / "vband_mixer.spice"
    mixer.write_text(render("vband_mixer.spice.j2", mixer_context(design)))
    written.append(mixer)

    params = build / "params"
    params.mkdir(parents=True, exist_ok=True)
    parameter_file = params / "vband.spice"
    parameter_file.write_text(bench_parameters(design))
    written.append(parameter_file)
    return written
