#!/usr/bin/env python3
"""Linearity of the channel model over 20 k to 800 k at every gain."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

POINTS = 25
R_LOW, R_HIGH = 20e3, 800e3
C_NOMINAL = 10e-12
DRIVE = bench.VCM_INT - bench.V_SENSE
TARGET = 0.57
FULL_SCALE = 0.6
DV_LOW, DV_HIGH = 0.050, 0.250
T_RESET, T_HOLD = 0.6e-6, 0.8e-6

# limits of the specification that the record compares with
INL_LIMIT_PCT = 0.3
ERROR_LIMIT_PCT = 15.0

PARAM = re.compile(r"^localparam\s+(?:real|int)\s+P_(\w+)\s*=\s*([-+0-9.eE]+);$")


def read_params(path):
    """The parameters that the model bench wrote for its corner."""
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"no model parameters at {path}; run the model bench at tt first")
    params = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            params[match[1]] = float(match[2])
        elif line.strip() and not line.startswith("//"):
            raise bench.BenchError(f"{path}: unparsed line {line!r}")
    needed = ["C_INT", "GBW_INT", "GBW_AMP", "I_LEAK", "D_SAMPLE", "VOS_OTA"] + [f"GAIN{code}" for code in range(8)]
    missing = [name for name in needed if name not in params]
    if missing:
        raise bench.BenchError(f"{path} lacks {', '.join(missing)}")
    return params


def integration_time(resistance, gain):
    """T_INT for the ideal output TARGET, in steps of 10 ns."""
    return round(TARGET * resistance * C_NOMINAL / (gain * DRIVE) / 10e-9) * 10e-9


def line_figures(conductance, rate):
    """INL in % of span and the fitted slope of the output rate against conductance."""
    conductance, rate = np.asarray(conductance, float), np.asarray(rate, float)
    slope, intercept = np.polyfit(conductance, rate, 1)
    span = rate.max() - rate.min()
    if not span > 0:
        raise bench.BenchError("the output rate does not change with conductance")
    residual = rate - (slope * conductance + intercept)
    return 100 * np.max(np.abs(residual)) / span, slope


def sweep():
    """Every conversion of the record: channel, Ohm, gain code, reset, T_INT and hold."""
    conductance = np.linspace(1 / R_HIGH, 1 / R_LOW, POINTS)
    conversions = []
    for code in range(8):
        for index, value in enumerate(conductance):
            resistance = 1 / value
            conversions.append((index % 4, resistance, code, T_RESET, integration_time(resistance, 3 + code), T_HOLD))

    # the INL row's own points: 350 k to 800 k, 6 us, gain 3
    for channel, resistance in bench.SENSORS:
        conversions.append((channel, resistance, 0, T_RESET, bench.T_INT, T_HOLD))
    return conversions


def summary(conversions, outputs):
    """Lines of the record: one row for each gain, then the INL row's points and the misses."""
    rows, misses = [], []
    swept = list(zip(conversions, outputs))[:8 * POINTS]
    for code in range(8):
        gain = 3 + code
        chosen = [(conversion, output) for conversion, output in swept if conversion[2] == code]
        conductance = [1 / conversion[1] for conversion, _ in chosen]
        times = [conversion[4] for conversion, _ in chosen]
        volts = [output for _, output in chosen]
        rate = [v / t for v, t in zip(volts, times)]
        inl, slope = line_figures(conductance, rate)
        gain_error = 100 * (slope / (gain * DRIVE / C_NOMINAL) - 1)
        ideal = [gain * DRIVE * t * g / C_NOMINAL for g, t in zip(conductance, times)]
        errors = [100 * (v / i - 1) for v, i in zip(volts, ideal)]
        worst = max(errors, key=abs)
        swing = [v / gain for v in volts]
        rows.append(f"| {code} | {gain} | {min(times) * 1e6:.2f} to {max(times) * 1e6:.2f} | {min(swing) * 1e3:.0f} to "
                    f"{max(swing) * 1e3:.0f} | {max(volts):.3f} | {inl:.3f} | {gain_error:+.2f} | {worst:+.2f} |")
        if inl > INL_LIMIT_PCT:
            misses.append(f"gain code {code}: INL {inl:.3f} % of span over 20 k to 800 k, above the {INL_LIMIT_PCT} % "
                          "that the specification sets for 350 k to 800 k")
        if abs(worst) > ERROR_LIMIT_PCT:
            misses.append(f"gain code {code}: worst output {worst:+.2f} % from the ideal, beyond {ERROR_LIMIT_PCT} %")
        if max(volts) > FULL_SCALE:
            misses.append(f"gain code {code}: output {max(volts):.3f} V, beyond the {FULL_SCALE} V full scale")
        if min(swing) < DV_LOW or max(swing) > DV_HIGH:
            misses.append(f"gain code {code}: integrator swing outside {DV_LOW * 1e3:.0f} to {DV_HIGH * 1e3:.0f} mV")

    # INL row conditions
    tail = list(zip(conversions, outputs))[8 * POINTS:]
    inl_row, _ = line_figures([1 / conversion[1] for conversion, _ in tail], [output for _, output in tail])
    return rows, misses, inl_row


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_params.svh written by the model bench")
    parser.add_argument("--transcript", help="signoff sim transcript of that run, for its row line")
    parser.add_argument("--build", default="build/linearity/model")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    try:
        params = read_params(options.params)
        folder = Path(options.build)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_params.svh").write_text(Path(options.params).read_text())
        conversions = sweep()
        plan = bench.write_plan(conversions, folder)
        outputs = bench.run_model(folder, plan.resolve(), len(conversions))
        rows, misses, inl_row = summary(conversions, outputs)
        row_lines = []
        if options.transcript:
            text = Path(options.transcript).read_text(errors="replace")
            row_lines = [line for line in text.splitlines() if line.startswith("row model_agree")]
            if not row_lines:
                raise bench.BenchError(f"{options.transcript} holds no model_agree row, so the bench did not finish")
    except bench.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    r_lag = 1 / (2 * np.pi * params["GBW_AMP"] * params["C_INT"])
    lines = [
        "# Linearity of the channel model, 20 k to 800 k at every gain (make linearity)",
        "# Written by model/linearity.py from the model bench's parameters at tt; do not edit by hand.",
        "",
        "Parameters from the model bench's block runs at tt (ota_core extracted, the other blocks schematic):",
        f"C_INT {params['C_INT'] * 1e12:.4f} pF, GBW_INT {params['GBW_INT'] * 1e-6:.3f} MHz, "
        f"GBW_AMP {params['GBW_AMP'] * 1e-6:.3f} MHz, I_LEAK {params['I_LEAK'] * 1e12:.1f} pA, "
        f"D_SAMPLE {params['D_SAMPLE'] * 1e9:.1f} ns, VOS_OTA {params['VOS_OTA'] * 1e3:.4f} mV,",
        "gains " + ", ".join(f"{params[f'GAIN{code}']:.4f}" for code in range(8)) + ".",
        *row_lines,
        "",
        f"{POINTS} sensors equally spaced in conductance from 20 k to 800 k, trim code 32. A T_INT that keeps",
        "every output inside the 0.6 V full scale would leave the 800 k end at 2.5 % of it, so T_INT is set",
        f"for each sensor for an ideal output of {TARGET} V, in steps of 10 ns. The ideal integrator swing is",
        f"then {TARGET} V over G ({TARGET / 10 * 1e3:.0f} to {TARGET / 3 * 1e3:.0f} mV), inside the host's 50 to 250 mV. "
        "INL is that of the output over T_INT",
        "against conductance, in % of its span, gain error is the fitted slope against the ideal one",
        "G (V_CM,INT - V_SENSE) / C_INT with 10 pF, and the worst point is the largest error of one output",
        "against the ideal.",
        "",
        "| Code | G | T_INT (us) | Swing (mV) | Largest output (V) | INL (% of span) | Gain error (%) | Worst point (%) |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"At the INL row's own points (350 k to 800 k, 6 us, gain 3) the model gives {inl_row:.3f} % of span.",
        f"Over the whole range both the INL and the gain error come mostly from R_LAG = 1/(2 pi GBW_AMP C_INT),",
        f"{r_lag / 1e3:.2f} kOhm in series with the sensor, which is {100 * r_lag / R_LOW:.1f} % of 20 k and "
        f"{100 * r_lag / R_HIGH:.2f} % of 800 k.",
        "",
        "Misses:",
        *(misses or ["none"]),
    ]
    Path(options.out).write_text("\n".join(lines) + "\n")
    print(f"linearity: wrote {options.out}", flush=True)
    print(*rows, sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
