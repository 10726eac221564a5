"""Command line"""

import argparse
import sys

from .design import ROOT, DesignError


def build(arguments):
    from . import netlist

    for path in netlist.write_all(arguments.sizing, arguments.build):
        print(f"wrote {path}")


def study(arguments):
    from . import studies

    getattr(studies, arguments.study)(arguments.sizing)


def model_study(arguments):
    from . import devices, measure, model, modelstudy, spice, waveform

    try:
        modelstudy.run(arguments.sizing)
    except (modelstudy.StudyError, model.ModelError, measure.MeasureError, spice.SpiceError,
            devices.DeviceError, waveform.WaveformError) as error:
        raise DesignError(str(error)) from None


def recorded_study(arguments):
    """Run a study of the pulse generator, IF buffer or block, turning its errors into a DesignError."""
    import importlib

    from . import devices, ifbuffer, measure, modelstudy, spice, waveform

    module = importlib.import_module(f"gismixsizer.{arguments.module}")
    try:
        getattr(module, arguments.study)(arguments.sizing)
    except (modelstudy.StudyError, measure.MeasureError, spice.SpiceError, devices.DeviceError,
            ifbuffer.BufferError, waveform.WaveformError) as error:
        raise DesignError(str(error)) from None


def table(arguments):
    from . import devices, spice

    try:
        devices.run(arguments.sizing)
    except (devices.DeviceError, spice.SpiceError) as error:
        raise DesignError(str(error)) from None


def signoff_report(arguments):
    from . import report

    try:
        report.write(arguments.out, ci_seconds=arguments.ci_seconds, cores=arguments.cores, commit=arguments.commit)
    except report.ReportError as error:
        raise DesignError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gismixsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="render the cell netlists and bench parameters")
    command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
    command.add_argument("--build", default=str(ROOT / "build"))
    command.set_defaults(run=build)

    for name, study_name, text in (
        ("quad-step", "step", "find the quad bench's maximum time step"),
        ("quad-warmup", "warmup", "record the quad bench's warm-up over 30 ns"),
        ("quad-sweep", "sweep", "sweep switch width and hold capacitance on the schematic"),
        ("quad-mismatch", "mismatch", "show fLO on the IF nodes under a pulse mismatch"),
        ("quad-guard", "guard", "compare the schematic and extracted quad at every corner"),
        ("quad-coupling", "coupling", "show the quad-output gain with a lossy coupling into the IF buffer"),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
        command.set_defaults(run=study, study=study_name)

    for module, name, study_name, text in (
        ("pulsestudies", "pulse-stages", "stages",
         "compare two pulse-generator output stages in hand calculation and simulation"),
        ("pulsestudies", "pulse-warmup", "warmup", "record the pulse bench's warm-up over 30 ns"),
        ("pulsestudies", "pulse-sweep", "sweep", "sweep VCTRL on the pulse bench at tt"),
        ("pulsestudies", "pulse-corners", "corners",
         "run the pulse bench at every corner on the schematic and extracted quad"),
        ("pulsestudies", "pulse-crossings", "crossings",
         "run the pulse bench at the crossings of the corners beside the locked corners"),
        ("generatorstudies", "pulse-attempts", "attempts",
         "screen the pulse-generator attempts at three band points and every corner with the waveform model"),
        ("bufferstudies", "buffer-floor", "floor",
         "derive the IF buffer's gain floor by hand calculation at every corner"),
        ("bufferstudies", "buffer-corners", "corners",
         "run the IF buffer at every corner with its .ac check, DC levels and currents"),
        ("conversionstudies", "conversion-warmup", "warmup", "record the conversion bench's warm-up over 30 ns"),
        ("conversionstudies", "conversion-corners", "corners",
         "run the conversion and supply benches and the bias-short fault at every corner"),
        ("feedthroughstudies", "feedthrough-warmup", "warmup",
         "record the feed-through bench's warm-up over 30 ns and its time step"),
        ("feedthroughstudies", "feedthrough-spread", "spread",
         "run the feed-through bench at every corner and over 40 mismatch samples at tt"),
        ("feedthroughstudies", "feedthrough-fault", "quarter_width",
         "run the quarter-width switch fault over the optimiser's width and hold-load bounds at every corner"),
        ("bandstudies", "band-warmup", "warmup", "record the band and VCTRL benches' warm-up at tt"),
        ("bandstudies", "band-corners", "corners", "run the band and VCTRL benches at every corner"),
        ("waveformstudies", "band-slope", "band_slope",
         "compare the waveform model with the band bench at every corner and swap the gate's shape and levels"),
        ("waveformstudies", "waveform-targets", "targets",
         "map gain and band spread against the conduction window with each rise's hand current"),
        ("npnstudies", "npn-qco", "qco", "hold one npn13G2 with the kit's qco and with qco zeroed, in transient and .ac"),
        ("stepstudies", "step-convergence", "convergence",
         "halve each bench's maximum time step at its corners until the figures hold"),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
        command.set_defaults(run=recorded_study, module=module, study=study_name)

    command = commands.add_parser("table", help="tabulate the switch transistor against W at every corner and V_CM")
    command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
    command.set_defaults(run=table)

    command = commands.add_parser("model", help="derive the duty and rise-time limits and validate the model on the extracted quad")
    command.add_argument("--sizing", default=str(ROOT / "sizing" / "vband.toml"))
    command.set_defaults(run=model_study)

    command = commands.add_parser("signoff-report", help="write a short report of the last signoff run")
    command.add_argument("--out", default=str(ROOT / "runs" / "signoff_quad.md"))
    command.add_argument("--ci-seconds", type=float, help="time of the whole CI run that made the report")
    command.add_argument("--cores", type=int, help="core count of the machine that ran it")
    command.add_argument("--commit", help="commit that the CI run built")
    command.set_defaults(run=signoff_report)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DesignError as error:
        print(f"gismixsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
