"""Datasheet curves from sign-off run folders."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from measures import MeasureError, need, read_log  # noqa: E402


def read_columns(path, count):
    """Signals of an ngspice wrdata file: the scale, then one column per signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveforms at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"not {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def trim_code(bits, vdd):
    """Trim code from the six bit waveforms, MSB first, read at half the supply."""
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (bit > vdd / 2)
    return code


def crossover(frequency, gain_db, phase_deg):
    """First fall of the loop gain through 0 dB, and the phase margin there."""
    below = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    margin = (180 + phase + 180) % 360 - 180
    return 10 ** log_f, margin


def plot_settle(folder, png, plt):
    time, (vdiff, xfer) = read_columns(folder / "settle_waves.txt", 2)
    rises = np.nonzero((xfer[:-1] <= 0.5 * xfer.max()) & (xfer[1:] > 0.5 * xfer.max()))[0]
    if len(rises) == 0:
        raise MeasureError("the transfer enable never rises")
    edge = time[rises[-1] + 1]
    shown = (time >= edge - 0.2e-6) & (time <= edge + 1.6e-6)
    final = np.mean(vdiff[(time > edge + 1.5e-6) & (time <= edge + 1.6e-6)])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot((time[shown] - edge) * 1e9, vdiff[shown] * 1e3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[1].plot((time[shown] - edge) * 1e9, (vdiff[shown] - final) * 1e3)
    axes[1].axhline(1, color="grey", lw=0.8, ls="--")
    axes[1].axhline(-1, color="grey", lw=0.8, ls="--")
    axes[1].set_ylim(-5, 5)
    axes[1].set_ylabel("error (mV)")
    axes[1].set_xlabel("time after the transfer edge (ns)")
    axes[0].set_title("Settling at gain 10, 0.5 V step, typical, ota_core extracted")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"settle: final {final * 1e3:.1f} mV, wrote {png}")


def plot_loop(folder, png, plt):
    frequency, (diff_db, diff_deg, cm_db, cm_deg) = read_columns(folder / "loop_gain.txt", 4)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for gain_db, phase_deg, label in ((diff_db, diff_deg, "differential"), (cm_db, cm_deg, "common mode")):
        fc, margin = crossover(frequency, gain_db, phase_deg)
        axes[0].semilogx(frequency, gain_db, label=f"{label}, {fc / 1e6:.1f} MHz, {margin:.0f} deg")
        axes[1].semilogx(frequency, phase_deg)
        print(f"loop {label}: crossover {fc / 1e6:.2f} MHz, margin {margin:.1f} deg")
    axes[0].axhline(0, color="grey", lw=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("PGA loop gains at gain 3, hold, typical, ota_core extracted")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


def plot_cal(folder, png, plt, vdd):
    time, signals = read_columns(folder / "cal_waves.txt", 9)
    outp, outn, done, bits = signals[0], signals[1], signals[2], signals[3:]
    code = trim_code(bits, vdd)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].step(time * 1e6, code, where="post")
    axes[0].set_ylabel("trim code")
    axes[0].set_ylim(-1, 64)
    axes[1].plot(time * 1e6, (outp - outn) * 1e3, lw=0.8, label="outp - outn")
    axes[1].plot(time * 1e6, done / vdd * 500, lw=0.8, label="cal_done (scaled)")
    axes[1].set_ylim(-700, 700)
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    axes[0].set_title("Calibration search, typical, ota_core extracted")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"cal: final code {code[-1]}, wrote {png}")


# conductances of the five linearity points, 800 k to 350 k (uS)
CONDUCTANCE_US = np.linspace(1 / 0.8, 1 / 0.35, 5)


def conductance_points(values):
    """Transistor and model outputs at the five points of a model bench run."""
    transistors = np.array([need(values, f"dbg_vout{point}_transistors") for point in range(1, 6)])
    model = np.array([need(values, f"dbg_vout{point}_model") for point in range(1, 6)])
    return transistors, model


def plot_conductance(folder, png, plt):
    transistors, model = conductance_points(read_log(folder / "command.log"))
    ideal = 3 * 0.1 * 6e-6 * CONDUCTANCE_US * 1e-6 / 10e-12
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(CONDUCTANCE_US, ideal, color="grey", lw=0.8, label="ideal")
    axes[0].plot(CONDUCTANCE_US, transistors, "o", label="transistors")
    axes[0].plot(CONDUCTANCE_US, model, "x", label="model")
    axes[0].set_ylabel("outp - outn (V)")
    axes[0].legend(fontsize=8)
    span = transistors.max() - transistors.min()
    axes[1].plot(CONDUCTANCE_US, (model - transistors) / span * 100, "x-")
    axes[1].set_ylabel("model - transistors (% of span)")
    axes[1].set_xlabel("sensor conductance (uS)")
    axes[0].set_title("Output against conductance, 6 us, gain 3, typical, ota_core extracted")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"conductance: span {span * 1e3:.1f} mV, wrote {png}")


def plot_supply(folder, png, plt):
    frequency, (output, rail) = read_columns(folder / "supply_ac.txt", 2)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(frequency, output, label="integrator output")
    axis.loglog(frequency, rail, label="quiet rail")
    for marker in (100e3, 1e6, 13.56e6):
        axis.axvline(marker, color="grey", lw=0.6, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|v / vdd|")
    axis.legend(fontsize=8)
    axis.set_title("VDD to integrator output, integrating 800 k, tt, schematic")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    at_1m = np.interp(np.log10(1e6), np.log10(frequency), output)
    print(f"supply: {at_1m:.4f} V/V at 1 MHz, wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff sim run at tt")
    parser.add_argument("doc", help="the folder for the pictures")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    spec, doc = Path(args.spec), Path(args.doc)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw each curve from its run
    plot_settle(spec / "settle" / "tt", doc / "settle_tt.png", plt)
    plot_loop(spec / "loop" / "tt", doc / "loop_gain_tt.png", plt)
    plot_cal(spec / "cal" / "tt", doc / "cal_search_tt.png", plt, args.vdd)
    plot_conductance(spec / "model" / "tt", doc / "conductance_tt.png", plt)
    plot_supply(spec / "supply_ac" / "tt", doc / "supply_tt.png", plt)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")
