#!/usr/bin/env python3
"""Icarus reset test of arrayramp_ctrl."""

import argparse
import collections
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# model parameters of each corner, written by make model-params
CORNERS = ("tt", "slow", "fast")
PARAMS = [ROOT / "model" / "params" / f"{corner}.svh" for corner in CORNERS]

# option that names the bench file, its default file in tests/logic, the figure
# that it prints, and whether it runs around the channel model
Bench = collections.namedtuple("Bench", "option file figure model")


class LogicError(Exception):
    pass


def run_icarus(sources, image, figure, plusargs=(), params=None):
    """Compile and run a testbench, and return the count that it printed as `figure = N`.

    params names the model parameter file that the channel harness includes.
    """
    missing = [str(source) for source in sources if not pathlib.Path(source).is_file()]
    if missing:
        raise LogicError(f"missing source: {', '.join(missing)}")
    defines = []
    if params is not None:
        params = pathlib.Path(params).resolve()
        if not params.is_file():
            raise LogicError(f"missing model parameters: {params}")
        defines = [f'-DMODEL_PARAMS="{params}"']

    # compile
    image = pathlib.Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    print(f"compiling {' '.join(pathlib.Path(source).name for source in sources)}", flush=True)
    # The bench, given last, finds its includes in its own folder.
    include = f"-I{pathlib.Path(sources[-1]).resolve().parent}"
    done = subprocess.run(["iverilog", "-g2012", include, *defines, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed:\n{done.stderr.strip()}")

    # simulate, passing each line on as it comes
    print(f"running {image.name}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image), *plusargs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            print(f"vvp: {line}", flush=True)
            lines.append(line)
    if process.returncode != 0:
        tail = "\n".join(lines[-5:])
        raise LogicError(f"vvp failed with exit code {process.returncode}:\n{tail}")

    # read the figure
    found = [match.group(1) for line in lines
             if (match := re.fullmatch(rf"{re.escape(figure)} = (\d+)\s*", line))]
    if len(found) != 1:
        raise LogicError(f"the testbench printed {len(found)} lines '{figure} = N', not one")
    return int(found[0])


def run_corners(sources, build, figure, params):
    """Run a bench around the model once with each corner's parameters.

    Returns the count of each corner, keyed by the file's name without .svh.
    """
    counts = {}
    for path in map(pathlib.Path, params):
        corner = path.stem
        if corner in counts:
            raise LogicError(f"two parameter files for the corner {corner}")
        print(f"corner {corner}: model parameters from {path}", flush=True)
        image = pathlib.Path(build) / corner / pathlib.Path(sources[-1]).with_suffix(".vvp").name
        counts[corner] = run_icarus(sources, image, figure, params=path)
        print(f"corner {corner}: {counts[corner]} {figure}", flush=True)
    return counts


def command(description, benches, arguments=None):
    """Command line shared by the Icarus tests: compile the RTL with each bench and print its figure.

    A bench around the channel model runs once with each corner's parameters,
    and its figure is the sum over the corners.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--rtl", default=ROOT / "rtl" / "arrayramp_ctrl.sv")
    if any(bench.model for bench in benches):
        parser.add_argument("--model", default=ROOT / "model" / "arrayramp_model.sv")
        parser.add_argument("--params", nargs="+", default=PARAMS, help="model parameter files, one a corner")
    for bench in benches:
        parser.add_argument(f"--{bench.option}", default=ROOT / "tests" / "logic" / bench.file)
    parser.add_argument("--build", default=ROOT / "build" / "logic")
    options = parser.parse_args(arguments)

    # Run every bench even after one has failed, so that each figure that
    # could be read is printed. A bench that failed prints no figure.
    status = 0
    for bench in benches:
        path = pathlib.Path(getattr(options, bench.option.replace("-", "_")))
        try:
            if bench.model:
                counts = run_corners([options.rtl, options.model, path], options.build, bench.figure,
                                     options.params)
            else:
                counts = {None: run_icarus([options.rtl, path], pathlib.Path(options.build)
                                           / path.with_suffix(".vvp").name, bench.figure)}
        except LogicError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{bench.figure} = {sum(counts.values())}", flush=True)
        for corner, count in counts.items():
            if corner is not None:
                print(f"dbg_{bench.figure}_{corner} = {count}", flush=True)
    return status


def main(arguments=None):
    return command(__doc__, [Bench("bench", "reset_tb.sv", "reset_unknowns", False)], arguments)


if __name__ == "__main__":
    sys.exit(main())
