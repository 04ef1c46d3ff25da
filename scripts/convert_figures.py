"""Main-function error and read time of the convert bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from measures import MeasureError, read_log, run_log, need  # noqa: E402
from plot_convert import read_waves  # noqa: E402

CHANNELS = 4

# settling band of the read time, 0.2 % of a 0.5 V output
BAND = 1e-3

# the reading instant before each next reset
READ_AHEAD = 50e-9


def figures(values):
    """Worst relative error of the held outputs against the ideal, in %."""
    errors = []
    for channel in range(1, CHANNELS + 1):
        measured = need(values, f"vout{channel}")
        ideal = need(values, f"videal{channel}")
        if ideal <= 0:
            raise MeasureError(f"videal{channel} is {ideal:g}, not a positive output")
        errors.append(100 * abs(measured / ideal - 1))
    result = {f"error{channel}_pct": error for channel, error in enumerate(errors, 1)}
    result["error_pct"] = max(errors)
    return result


def edges(time, wave, rising):
    """Times where a logic wave crosses half its swing, rising or falling."""
    level = (np.max(wave) + np.min(wave)) / 2
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_times(time, output, intg, rst, finals, band=BAND):
    """Time from each of the last falls of intg until the output stays within band of its final value."""
    falls = edges(time, intg, rising=False)
    if len(falls) < len(finals):
        raise MeasureError(f"intg falls {len(falls)} times, fewer than {len(finals)} conversions")
    rises = edges(time, rst, rising=True)
    result = []
    for fall, final in zip(falls[-len(finals):], finals):
        later = rises[rises > fall]
        read_at = (later[0] if len(later) else time[-1]) - READ_AHEAD
        window = (time >= fall) & (time <= read_at)
        outside = np.flatnonzero(window & (np.abs(output - final) > band))
        if not len(outside):
            raise MeasureError(f"the output after the intg fall at {fall * 1e6:.3f} us never leaves its final value")
        last = outside[-1]
        if last + 1 >= len(time) or time[last + 1] > read_at:
            raise MeasureError(f"the output after the intg fall at {fall * 1e6:.3f} us has not settled when it is read")
        result.append(time[last + 1] - fall)
    return result


def main():
    """Print the error and read-time figures of the run in $SIGNOFF_DIR, or fail."""
    try:
        log = run_log()
        result = figures(read_log(log))
        values = read_log(log)
        time, waves = read_waves(log.parent / "convert_waves.txt")
        finals = [need(values, f"vout{channel}") for channel in range(1, CHANNELS + 1)]
        reads = read_times(time, waves["outp"] - waves["outn"], waves["intg"], waves["rst"], finals)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for channel, read in enumerate(reads, 1):
        result[f"read{channel}_ns"] = read * 1e9
    result["read_ns"] = max(reads) * 1e9
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
