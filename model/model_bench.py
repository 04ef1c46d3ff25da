#!/usr/bin/env python3
"""Channel model against the transistor blocks."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "scripts"))
from measures import MeasureError, need, read_values  # noqa: E402

# the project's own sub-blocks around the sign-off cells
OWN_BLOCKS = ("integrator.spice", "pga.spice")

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)

# ngspice log lines that void a run
FATAL = re.compile(r"^(?:.*\berror\b|.*timestep too small|.*simulation\(s\) aborted|.*\bfailed\b)", re.I)

# INL points: channel and sensor resistance of each conversion, the fifth a
# second resistor relayed in parallel with channel 0
SENSORS = (
    (0, 800e3),
    (1, 605.405e3),
    (2, 486.957e3),
    (3, 407.273e3),
    (0, 1 / (1 / 800e3 + 1 / 622.222e3)),
)
T_INT = 6e-6
GAIN_CODE = 0
TRIM_CODE = 32

# board references of the channel deck
VCM_INT = 0.6
V_SENSE = 0.5

# output levels of the PGA block at code 7, and the band that sets VOUT_MAX
LEVELS = 3
SWING_BAND = 0.01


class BenchError(Exception):
    """A simulation failed or left a figure out."""


def top_subckts(path):
    """Names of the subcircuits defined at the top of a netlist."""
    names, depth = set(), 0
    for line in Path(path).read_text(errors="replace").splitlines():
        if SUBCKT.match(line):
            if depth == 0:
                names.add(SUBCKT.match(line)[1].lower())
            depth += 1
        elif ENDS.match(line):
            depth -= 1
    return names


def expand(path, skipped):
    """A cells file with its includes written out, less the files of cells that sign-off supplies."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cells file at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = path.parent / match[1]
        if target.stem.lower() not in skipped:
            lines += expand(target, skipped)
    return lines


def write_blocks(netlist, folder):
    """Write the project's sub-blocks that the sign-off netlist lacks, and return the file."""
    supplied = top_subckts(netlist)
    if not supplied:
        raise BenchError(f"the sign-off netlist {netlist} defines no cell")
    lines = ["* project blocks around the sign-off cells"]
    for name in OWN_BLOCKS:
        lines += expand(ROOT / "cells" / name, supplied)
    blocks = Path(folder) / "blocks.spice"
    blocks.write_text("\n".join(lines) + "\n")
    return blocks


def write_deck(template, folder, header, netlist, blocks):
    """The deck of a run: its title, the corner, the cells, then its own body."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise BenchError(f"{template} has no title line")
    deck = Path(folder) / Path(template).name
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {blocks}", *lines[1:]]
    deck.write_text("\n".join(body) + "\n")
    return deck


def check_log(text, names):
    """The named values of an ngspice or vvp log, or an error for a failed run."""
    for line in text.splitlines():
        if FATAL.match(line):
            raise BenchError(f"failed run: {line.strip()}")
    values = read_values(text)
    found = {}
    for name in names:
        try:
            found[name] = need(values, name)
        except MeasureError as error:
            raise BenchError(str(error)) from None
    return found


def run_spice(deck, names):
    """Run one deck in its folder and return its named values."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    print(f"model: running {deck.name}", flush=True)
    started = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck.name} with exit code {done.returncode}, see {log}")
    found = check_log(log.read_text(errors="replace"), names)
    print(f"model: {deck.name} done in {time.monotonic() - started:.1f} s", flush=True)
    return found


def spice_number(text):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match[1]) * scales.get(match[2], 1.0)


def deck_params(deck, names):
    """Plain numeric .param values of a deck."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} sets no plain value for {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def output_swing(pga, gain, vos_ota):
    """Largest held output within SWING_BAND of its linear value at code 7.

    The code-7 conversion, which sets GAIN7, lies on the line, and each level
    above it is compared with G dv + (1 + G) Vos. The figure is interpolated
    between the last level inside the band and the first outside it.
    """
    points = [(pga["step_7"], pga["vout_7"])]
    points += [(pga[f"level_step_{level}"], pga[f"level_{level}"]) for level in range(LEVELS)]
    previous = None
    for step, held in points:
        linear = gain * step + (1 + gain) * vos_ota
        if previous is not None and linear <= previous[0]:
            raise BenchError(f"the PGA levels do not rise: {linear:g} V after {previous[0]:g} V")
        error = abs(held / linear - 1)
        if error > SWING_BAND:
            if previous is None:
                raise BenchError(f"the code-7 conversion is {100 * error:.2f} % off its own line")
            share = (SWING_BAND - previous[2]) / (error - previous[2])
            return previous[1] + share * (held - previous[1])
        previous = (linear, held, error)
    raise BenchError(f"every PGA level stayed within {100 * SWING_BAND:g} % up to {previous[1]:.3f} V, "
                     "so VOUT_MAX lies above the levels of pga_block.sp")


def model_parameters(integ, trim, pga, comparator):
    """The model's parameters from the four block runs."""
    vos_ota = trim["vos_32_mv"] * 1e-3
    params = {
        "VCM_INT": VCM_INT,
        "V_SENSE": V_SENSE,
        "C_INT": integ["c_int"],
        "VOS_INT": integ["vos_int"],
        "GBW_INT": integ["gbw_int"],
        "GBW_AMP": integ["gbw_amp"],
        "I_LEAK": integ["i_leak"],
        "D_SAMPLE": (pga["d_sample1"] + pga["d_sample2"]) / 2,
        "VOS_OTA": vos_ota,
        "TRIM_STEP": (trim["vos_63_mv"] - trim["vos_0_mv"]) / 63 * 1e-3,
        "TRIM_HALF": (trim["vos_32_mv"] - trim["vos_half_mv"]) * 1e-3,
    }

    # solve Vout = G dv + (1 + G) Vos at code 32 for G
    for code in range(8):
        step = pga[f"step_{code}"]
        if step <= 0:
            raise BenchError(f"the PGA run stepped code {code} by {step:g} V")
        params[f"GAIN{code}"] = (pga[f"vout_{code}"] - vos_ota) / (step + vos_ota)

    # open loop, comparator and output swing
    if pga["open_step"] <= 0:
        raise BenchError(f"the PGA run stepped the open loop by {pga['open_step']:g} V")
    params["A_OPEN"] = (pga["open_stepped"] - pga["open_ref"]) / pga["open_step"]
    params["VOS_CMP"] = comparator["vos_cmp"]
    params["VOUT_MAX"] = output_swing(pga, params["GAIN7"], vos_ota)

    for name in ("C_INT", "GBW_INT", "GBW_AMP", "D_SAMPLE", "TRIM_STEP", "TRIM_HALF", "A_OPEN", "VOUT_MAX"):
        if params[name] <= 0:
            raise BenchError(f"{name} is {params[name]:g}, not positive")
    return params


def parameter_figures(params, delays):
    """The parameters as printed figures, in engineering units."""
    figures = {
        "param_c_int_pf": params["C_INT"] * 1e12,
        "param_vos_int_uv": params["VOS_INT"] * 1e6,
        "param_gbw_int_mhz": params["GBW_INT"] * 1e-6,
        "param_gbw_amp_mhz": params["GBW_AMP"] * 1e-6,
        "param_i_leak_pa": params["I_LEAK"] * 1e12,
        "param_d_sample_ns": params["D_SAMPLE"] * 1e9,
        "param_d_sample1_ns": delays[0] * 1e9,
        "param_d_sample2_ns": delays[1] * 1e9,
        "param_vos_ota_mv": params["VOS_OTA"] * 1e3,
        "param_trim_step_mv": params["TRIM_STEP"] * 1e3,
        "param_trim_half_mv": params["TRIM_HALF"] * 1e3,
    }
    for code in range(8):
        figures[f"param_gain{code}"] = params[f"GAIN{code}"]
    figures["param_a_open"] = params["A_OPEN"]
    figures["param_vos_cmp_mv"] = params["VOS_CMP"] * 1e3
    figures["param_vout_max_v"] = params["VOUT_MAX"]
    # the size of the summing-node leakage, for the row leakage (either sign
    # reads the sensor current wrong)
    figures["leak_pa"] = abs(params["I_LEAK"]) * 1e12
    return figures


def write_model_params(params, timing, folder):
    """The testbench's include file of parameters."""
    lines = ["// model parameters of this corner, written by model/model_bench.py"]
    for name, value in params.items():
        lines.append(f"localparam real P_{name} = {value:.10e};")
    lines.append(f"localparam int P_TRIM_CODE = {TRIM_CODE};")
    lines.append(f"localparam real P_T_START_NS = {timing['tstart'] * 1e9:.6f};")
    lines.append(f"localparam real P_T_SEL_NS = {timing['tsel'] * 1e9:.6f};")
    path = Path(folder) / "model_params.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_plan(conversions, folder, name="conversions.txt"):
    """One line for each conversion: channel, Ohm, gain code, reset, integration and hold in ns."""
    lines = [f"{channel} {resistance:.6f} {code} {t_reset * 1e9:.3f} {t_int * 1e9:.3f} {t_hold * 1e9:.3f}"
             for channel, resistance, code, t_reset, t_int, t_hold in conversions]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(folder, plan, count):
    """Run the plan through the model in Icarus and return its held outputs."""
    folder = Path(folder).resolve()
    image = folder / "conversion_tb.vvp"
    sources = [MODEL / "arrayramp_model.sv", MODEL / "conversion_tb.sv"]
    print("model: compiling the channel model", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stderr.strip()}")
    print(f"model: running {count} conversions through the model", flush=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+plan={plan}"], cwd=folder, capture_output=True, text=True)
    (folder / "conversion_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed with exit code {done.returncode}:\n{done.stderr.strip()}")
    found = check_log(done.stdout, [f"vout{k}" for k in range(1, count + 1)] + ["conversions"])
    if found["conversions"] != count:
        raise BenchError(f"the model ran {found['conversions']:g} conversions, not {count}")
    return [found[f"vout{k}"] for k in range(1, count + 1)]


def error_pct_span(model, transistors):
    """Worst |model - transistors| in % of the transistor outputs' span."""
    if len(model) != len(transistors) or len(model) < 2:
        raise BenchError(f"{len(model)} model outputs against {len(transistors)} transistor outputs")
    span = max(transistors) - min(transistors)
    if not span > 0:
        raise BenchError(f"the transistor outputs span {span:g} V")
    worst = max(abs(m - t) for m, t in zip(model, transistors))
    return 100 * worst / span


def corner_files():
    """The run folder, corner header and sign-off netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def cpu_seconds():
    """CPU time of this process and every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        folder, header, netlist = corner_files()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"model: corner {corner}, runs in {folder}", flush=True)

        # write the decks of this corner
        blocks = write_blocks(netlist, folder)
        decks = {name: write_deck(MODEL / f"{name}.sp", folder, header, netlist, blocks)
                 for name in ("channel", "integ_block", "trim_block", "comparator_block", "pga_block")}
        timing = deck_params(MODEL / "channel.sp", ["tstart", "tint", "treset", "thold", "tsel"])
        if abs(timing["tint"] - T_INT) > 1e-12:
            raise BenchError(f"channel.sp integrates for {timing['tint']:g} s, not {T_INT:g} s")
        wanted = {
            "channel": [f"vout{k}" for k in range(1, len(SENSORS) + 1)],
            "integ_block": ["vos_int", "i_leak", "gbw_int", "gbw_amp", "c_int"],
            "trim_block": ["vos_32_mv", "vos_31_mv", "vos_0_mv", "vos_63_mv", "vos_half_mv"],
            "comparator_block": ["vos_cmp"],
            "pga_block": ["d_sample1", "d_sample2", "open_ref", "open_stepped", "open_step"]
                         + [f"vout_{k}" for k in range(8)] + [f"step_{k}" for k in range(8)]
                         + [f"level_{k}" for k in range(LEVELS)] + [f"level_step_{k}" for k in range(LEVELS)],
        }

        # One simulation at a time, since signoff runs the corners side by side.
        # The block runs go first, so that a broken block fails in seconds.
        results = {}
        for name in ("integ_block", "trim_block", "comparator_block", "pga_block", "channel"):
            results[name] = run_spice(decks[name], wanted[name])

        # derive the model's parameters from the block runs
        params = model_parameters(results["integ_block"], results["trim_block"], results["pga_block"],
                                  results["comparator_block"])
        delays = (results["pga_block"]["d_sample1"], results["pga_block"]["d_sample2"])
        trim = results["trim_block"]
        figures = parameter_figures(params, delays)
        figures["dbg_trim_step_mid_mv"] = trim["vos_32_mv"] - trim["vos_31_mv"]
        write_model_params(params, timing, folder)

        # run the same conversions through the model
        conversions = [(channel, resistance, GAIN_CODE, timing["treset"], timing["tint"], timing["thold"])
                       for channel, resistance in SENSORS]
        plan = write_plan(conversions, folder)
        model = run_model(folder, plan, len(conversions))
        transistors = [results["channel"][f"vout{k}"] for k in range(1, len(SENSORS) + 1)]
        for point, (modelled, simulated) in enumerate(zip(model, transistors), 1):
            figures[f"dbg_vout{point}_transistors"] = simulated
            figures[f"dbg_vout{point}_model"] = modelled
        figures["error_pct_span"] = error_pct_span(model, transistors)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures["dbg_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
