# Kit LVS of a drawn cell

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_MODELS = re.compile(r"sg13_(lv|hv)_[np]mos|cap_cmim")


def cards(path, seen):
    """The lines of a SPICE file and of the files it includes, each file once."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            lines += cards(path.parent / line.split()[1].strip("\"'"), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if words[1] in found:
                raise SystemExit(f"{words[1]} is defined twice")
            current = found[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def flatten(found, name, prefix, nets, out):
    for words in found[name][1]:
        params = [word for word in words if "=" in word]
        rest = [word for word in words[1:] if "=" not in word]
        nodes, model = rest[:-1], rest[-1]
        mapped = [nets.get(node, prefix + node) for node in nodes]
        label = (prefix + words[0]).replace("/", "_")
        if model in found:
            flatten(found, model, prefix + words[0] + "/", dict(zip(found[model][0], mapped)), out)
        elif model == "cparasitic":
            raise SystemExit(f"{label} is a wire load, which no layout can hold")
        elif not KIT_MODELS.fullmatch(model):
            raise SystemExit(f"{label}: no rule for the model {model}")
        else:
            letter = "C" if model == "cap_cmim" else "M"
            out.append(" ".join([letter + label, *(net.replace("/", "_") for net in mapped), model, *params]))


def write_cdl(schematic, cell, path):
    found = subcircuits(cards(schematic, set()))
    if cell not in found:
        raise SystemExit(f"{schematic} defines no {cell}")
    ports, body = found[cell][0], []
    flatten(found, cell, "", {port: port for port in ports}, body)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {cell}, flattened", f".SUBCKT {cell} {' '.join(ports)}", *body, ".ENDS", ""]))
    return len(body)


def describe(device):
    if device is None:
        return "nothing"
    terminals = " ".join(f"{terminal.name}={net.expanded_name() if net else '-'}" for terminal, net in
                         ((terminal, device.net_for_terminal(terminal.id())) for terminal in device.device_class().terminal_definitions()))
    sizes = " ".join(f"{one.name}={device.parameter(one.id()):.4g}" for one in device.device_class().parameter_definitions()
                     if one.name in ("W", "L", "A"))
    return f"{device.device_class().name} {terminals} {sizes}"


def differences(report):
    """The devices and nets that the comparison left unpaired, from the kit's database."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(report))
    xref, lines = lvs.xref(), []
    for circuits in xref.each_circuit_pair():
        for pair in xref.each_device_pair(circuits):
            if pair.status() != db.NetlistCrossReference.Match:
                lines.append(f"  device: layout {describe(pair.first())}; schematic {describe(pair.second())}")
        for pair in xref.each_net_pair(circuits):
            if pair.status() != db.NetlistCrossReference.Match:
                names = [one.expanded_name() if one else "-" for one in (pair.first(), pair.second())]
                lines.append(f"  net: layout {names[0]}, schematic {names[1]}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on a drawn cell.")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/ota_core.gds"))
    parser.add_argument("--schematic", default=str(ROOT / "cells/ota_core.spice"))
    parser.add_argument("--cell", default="ota_core")
    parser.add_argument("--out", default=str(ROOT / "build/lvs_kit"))
    args = parser.parse_args()
    out = Path(args.out)
    if not DECK.exists():
        raise SystemExit(f"the kit's LVS runner is missing: {DECK}")
    if not Path(args.gds).exists():
        raise SystemExit(f"no layout at {args.gds}")

    # clear the last run, whose log the runner would read again
    out.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.log", "*.lvsdb", "*_extracted.cir"):
        for old in out.glob(pattern):
            old.unlink()

    # flat copy of the schematic
    cdl = out / f"{args.cell}.cdl"
    print(f"writing {cdl}: {write_cdl(Path(args.schematic), args.cell, cdl)} devices")

    # the kit's deck, deep mode, one thread
    log = out / "run_lvs.log"
    print(f"running the kit's LVS deck, log in {log}")
    with log.open("w") as file:
        done = subprocess.run([sys.executable, str(DECK), f"--layout={Path(args.gds).resolve()}", f"--netlist={cdl.resolve()}",
                               f"--run_dir={out.resolve()}", f"--topcell={args.cell}", "--run_mode=deep"],
                              stdout=file, stderr=subprocess.STDOUT, cwd=out)
    text = log.read_text(errors="replace")

    # The runner exits with 0 whatever the comparison found, so its verdict line is read instead.
    if done.returncode == 0 and "Congratulations! Netlists match." in text:
        print(f"kit LVS: {args.cell} matches its schematic")
        return 0
    for line in text.splitlines():
        if re.search(r"ERROR|Outcome", line):
            print(line.strip())
    report = out / f"{Path(args.gds).stem}.lvsdb"
    if report.exists():
        print("unpaired in the comparison:")
        print("\n".join(differences(report)))
    print(f"kit LVS: {args.cell} does not match (exit {done.returncode})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
