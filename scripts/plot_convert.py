"""Waveform plot and channel table of a convert run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from measures import MeasureError, read_log  # noqa: E402

SIGNALS = ["outp", "outn", "vint", "cal_done", "rst", "intg"]


def read_waves(path):
    """Columns of an ngspice wrdata file: time, then one value per signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveforms at {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise MeasureError(f"{path} has {data.shape} columns, not {2 * len(SIGNALS)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder of the convert bench")
    parser.add_argument("png", help="the picture to write")
    args = parser.parse_args()
    folder = Path(args.folder)

    # print the channel table
    values = read_log(folder / "run.log")
    print("channel  output (V)  ideal (V)  error (%)")
    for channel in range(1, 5):
        output, ideal = values[f"vout{channel}"], values[f"videal{channel}"]
        print(f"{channel - 1:7d}  {output:10.4f}  {ideal:9.4f}  {100 * (output / ideal - 1):9.2f}")
    print(f"calibration done after {values['done_us']:.1f} us, power {values['power_uw']:.1f} uW")

    # draw the waveforms
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, waves = read_waves(folder / "convert_waves.txt")
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time * 1e6, waves["outp"] - waves["outn"], label="outp - outn")
    axes[0].set_ylabel("output (V)")
    axes[1].plot(time * 1e6, waves["vint"], label="integrator")
    axes[1].set_ylabel("integrator (V)")
    for offset, name in enumerate(("cal_done", "rst", "intg")):
        axes[2].plot(time * 1e6, waves[name] + 1.5 * offset, label=name)
    axes[2].set_ylabel("logic")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle("arrayramp convert bench, typical corner, ota_core extracted, other blocks schematic")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
