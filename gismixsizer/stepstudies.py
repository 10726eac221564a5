"""Recorded study of each bench's maximum time step"""

import hashlib
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from . import conversion, ifbuffer, measure, netlist, pulse, spice, studies
from .design import Design
from .modelstudy import StudyError

WORK = studies.WORK / "step_convergence"
WORKERS = studies.WORKERS
REPORT = "step_convergence.md"

# Tolerance of each kind of figure for one halving of the step
TOLERANCES = {"dB": 0.05, "duty": 0.005, "level": 0.002, "current": 0.005}
UNITS = {"dB": "dB", "duty": "", "level": "V", "current": "relative"}
# Halvings tried below a bench's first step before the study gives up on it
MOST_HALVINGS = 3
# Levels below this change count as the simulator's residue, as the feed-through's settling floor does
RESIDUE_DBC = -70.0
CONDUCTS_DB = -60.0
# A gate above V_CM and the switch's threshold, at every corner
GATE_CONDUCTS_V = 0.7

BLOCK_FIGURES = (("gain_db", "dB"), ("lop_duty", "duty"), ("lop_conduction_duty", "duty"), ("lop_high_v", "level"),
                 ("lop_low_v", "level"), ("current_ma", "current"))


@dataclass
class Bench:
    """One bench kind of the study: its corners, netlist kind, judged figures and sign of conduction.

    conduction names the figure that shows the switches conduct, "conversion" where the bench
    prints none and runs the conversion bench's circuit, whose run at the same corner and step
    then stands for it, and None where the bench holds no switch.
    """

    name: str
    corners: tuple
    view: str
    figures: tuple
    conduction: str = None
    options: dict = field(default_factory=dict)

    @property
    def first_ps(self):
        """The bench deck's own maximum step, where the study starts."""
        return pulse.bench_parameter("t_max", conversion.BENCHES / f"{self.name}.sp") * 1e12


BENCHES = (
    Bench("pulse", ("tt", "slow", "fast"), "extracted quad", BLOCK_FIGURES, "lop_conduction_duty"),
    Bench("conversion", ("tt", "slow", "fast"), "schematic",
          BLOCK_FIGURES + (("buffer_gain_db", "dB"), ("hold_level_v", "level")), "lop_conduction_duty"),
    Bench("supply", ("tt", "slow", "fast"), "schematic",
          (("current_ma", "current"), ("generator_p_ma", "current"), ("buffer_ma", "current")), "conversion"),
    Bench("feedthrough", ("tt",), "schematic, mismatch sample of seed 1",
          (("lo_dbc", "dB"), ("lop_high_v", "level"), ("current_ma", "current")), "lop_high_v", {"seed": 1}),
    Bench("vctrl", ("tt",), "schematic", (("best_gain_db", "dB"), ("sizing_gain_db", "dB")), "sizing_gain_db"),
    Bench("band", ("tt", "fast"), "schematic", (("spread_db", "dB"), ("least_gain_db", "dB")), "least_gain_db"),
    Bench("ifbuffer", ("tt", "slow", "fast"), "schematic", (("gain_db", "dB"), ("current_ma", "current"))),
)


def moved(kind, coarse, fine):
    """How far a figure moves when the step is halved, in the unit that its tolerance takes.

    A current moves relatively. A missing or non-finite value gives NaN, which no tolerance
    accepts.
    """
    if kind not in TOLERANCES:
        raise StudyError(f"no tolerance for a figure of kind '{kind}'")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (coarse, fine)):
        return math.nan
    if kind == "current":
        return abs(coarse - fine) / abs(fine) if fine != 0 else math.nan
    if kind == "dB" and coarse < RESIDUE_DBC and fine < RESIDUE_DBC:
        return 0.0
    return abs(coarse - fine)


def halving_holds(bench_figures, coarse, fine):
    """Judge one halving: (holds, the figures that moved past their tolerance)."""
    failing = [name for name, kind in bench_figures
               if not moved(kind, coarse.get(name), fine.get(name)) < TOLERANCES[kind]]
    return not failing, failing


def largest_step(bench_figures, runs):
    """The largest step whose halving holds, from a mapping of step to figures; None when none does."""
    steps = sorted(runs, reverse=True)
    for coarse, fine in zip(steps, steps[1:]):
        if not math.isclose(fine, coarse / 2):
            raise StudyError(f"steps {coarse:g} and {fine:g} ps are not one halving apart")
        if halving_holds(bench_figures, runs[coarse], runs[fine])[0]:
            return coarse
    return None


def conducts(values, figure):
    """Whether a run's switches conduct, which a convergence record needs.

    figure names the run's own sign of conduction: a gain that lies above CONDUCTS_DB, the
    conduction duty with its gain, or the gate's high level above GATE_CONDUCTS_V. None means
    that the bench holds no switch. A missing figure counts as no conduction.
    """
    if figure is None:
        return True
    value = values.get(figure)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        return False
    if figure == "lop_conduction_duty":
        gain = values.get("gain_db")
        return value > 0 and isinstance(gain, (int, float)) and gain > CONDUCTS_DB
    if figure == "lop_high_v":
        return value > GATE_CONDUCTS_V
    return value > CONDUCTS_DB


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def _run(arguments):
    bench, design, corner_name, folder, step_ps, quad = arguments
    t_max = step_ps * 1e-12
    try:
        if bench.name == "pulse":
            result = pulse.run(design, corner_name, folder, cells=quad, t_max=t_max)
        elif bench.name == "ifbuffer":
            values, judged = ifbuffer.run(design, corner_name, folder, settings={"t_max": t_max})
            return values, all(result.ok for result in judged.values()), ""
        elif bench.name == "band":
            result, missing = conversion.run_band(design, corner_name, folder, t_max=t_max)
            if missing:
                return result.values, False, "; ".join(missing)
        elif bench.name == "supply":
            values, judged = conversion.run_supply(design, corner_name, folder, t_max=t_max)
            return values, all(result.ok for result in judged.values()), ""
        else:
            runner = {"conversion": conversion.run, "feedthrough": conversion.run_feedthrough,
                      "vctrl": conversion.run_vctrl}[bench.name]
            result = runner(design, corner_name, folder, t_max=t_max, **bench.options)
    except (measure.MeasureError, spice.SpiceError, ifbuffer.BufferError) as error:
        return {}, False, str(error)
    settled = all(judged.ok for judged in result.judged.values())
    return result.values, settled, "; ".join(result.faults)


def _cells_text(design, bench, quad):
    if bench.name == "pulse":
        return quad + netlist.render("vband_pulse_generator.spice.j2", netlist.pulse_context(design))
    if bench.name == "ifbuffer":
        return ifbuffer.cell(design)
    return "".join(conversion.cells(design))


def convergence(sizing):
    """Halve each bench's step from its first until the figures hold, at each of its corners."""
    design = Design(sizing)
    quad = studies.extract_quad("step-convergence")
    runs, notes = {}, {}
    pending = [(bench, corner_name, bench.first_ps) for bench in BENCHES for corner_name in bench.corners]
    pending += [(bench, corner_name, bench.first_ps / 2) for bench, corner_name, _ in pending]
    halvings = 1
    while pending:
        jobs = [(bench, design, corner_name, WORK / bench.name / f"{corner_name}_{step:g}ps", step, quad)
                for bench, corner_name, step in pending]
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            for (bench, corner_name, step), result in zip(pending, pool.map(_run, jobs)):
                runs.setdefault((bench.name, corner_name), {})[step] = result
                print(f"step-convergence: {bench.name} at {corner_name}, {step:g} ps: "
                      f"{'settled' if result[1] else 'not settled'} {result[2]}", flush=True)
        pending = []
        for bench in BENCHES:
            for corner_name in bench.corners:
                found = runs[(bench.name, corner_name)]
                figures = {step: values for step, (values, _, _) in found.items()}

                # Halve again only where the finest run settled, because an unsettled run judges no step
                finest_settled = found[min(found)][1]
                if largest_step(bench.figures, figures) is None and finest_settled and halvings < MOST_HALVINGS:
                    pending.append((bench, corner_name, min(found) / 2))
        halvings += 1

    lines = studies._header("Maximum time step of every bench", "gismixsizer step-convergence", design)
    lines += [
        "Each bench ran at each corner below from its own maximum time step, halved until one halving moved "
        "every judged figure by less than its tolerance, at most "
        f"{MOST_HALVINGS} times. The tolerances are {TOLERANCES['dB']:g} dB for a gain, spread or feed-through, "
        f"{TOLERANCES['duty']:g} for a duty, {TOLERANCES['level'] * 1e3:g} mV for a level and "
        f"{TOLERANCES['current'] * 100:g} % for a current. A feed-through below {RESIDUE_DBC:g} dBc at both steps "
        "is a residue and counts as unmoved. Every deck zeroes qco on each npn13G2 and runs with "
        "`.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15`. A run whose switches do not "
        "conduct does not count. The supply bench prints no gate figure, so the conversion bench's run at the same "
        "corner and step, the same circuit with its RF applied, stands for its conduction. A bench's step is the "
        "least of its corners' steps.",
        "",
        f"Parameter file hash: {_digest(netlist.bench_parameters(design))}.",
        "",
    ]
    chosen = {}
    for bench in BENCHES:
        cells_hash = _digest(_cells_text(design, bench, quad))
        lines += [f"## {bench.name}", "", f"Netlist: {bench.view}, cells hash {cells_hash}.", "",
                  "| corner | step (ps) | " + " | ".join(name for name, _ in bench.figures) +
                  " | settled | conducts | moved past tolerance at the next halving |",
                  "|---|---|" + "---|" * (len(bench.figures) + 3)]
        steps_found = []
        for corner_name in bench.corners:
            found = runs[(bench.name, corner_name)]

            def conducting(step):
                if bench.conduction == "conversion":
                    stand_in = runs.get(("conversion", corner_name), {}).get(step)
                    return stand_in is not None and conducts(stand_in[0], "lop_conduction_duty")
                return conducts(found[step][0], bench.conduction)

            figures = {step: values for step, (values, _, _) in found.items()}
            for step in sorted(found, reverse=True):
                values, settled, reason = found[step]
                finer = figures.get(step / 2)
                failing = halving_holds(bench.figures, values, finer)[1] if finer is not None else None
                cells = [_number(values.get(name)) for name, _ in bench.figures]
                lines.append(f"| {corner_name} | {step:g} | " + " | ".join(cells) +
                             f" | {'yes' if settled else 'no'} | {'yes' if conducting(step) else 'no'} | " +
                             ("not run" if failing is None else ", ".join(failing) or "none") + " |")
                if reason:
                    notes.setdefault(bench.name, []).append(f"{corner_name} at {step:g} ps: {reason}")
            step = largest_step(bench.figures, figures)
            counted = step is not None and all(found[key][1] and conducting(key) for key in (step, step / 2))
            steps_found.append(step if counted else None)
        lines.append("")
        for note in notes.get(bench.name, []):
            lines.append(f"- {note}")
        if bench.name in notes:
            lines.append("")
        if all(step is not None for step in steps_found):
            chosen[bench.name] = min(steps_found)
            lines += [f"The {bench.name} bench converges at a maximum step of {chosen[bench.name]:g} ps.", ""]
        else:
            chosen[bench.name] = None
            lines += [f"The {bench.name} bench has no converged step among those tried at every corner, or a run "
                      "there did not settle or conduct, so its figures are not converged.", ""]
    studies._write(REPORT, lines)
    return chosen


def _number(value):
    return f"{value:.4g}" if isinstance(value, (int, float)) and math.isfinite(value) else "none"
