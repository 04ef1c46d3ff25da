"""Tests of the finger merge of extracted netlists."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

NETLIST = """* ota_core, extracted by Magic
.subckt cell a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=1u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=3u l=1u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=2u pre_layout=0
X3 a c vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a vss cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    print(f"running merge_fingers.py on {source}")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    merged = (tmp_path / "out.spice").read_text() if (tmp_path / "out.spice").exists() else ""
    return done, merged


def devices(merged):
    return {line.split()[0]: line.split() for line in merged.splitlines() if line.startswith("XM")}


def test_equal_fingers_merge_with_their_areas(tmp_path):
    done, merged = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    found = devices(merged)
    assert len(found) == 3
    first = found["XM0"]
    assert first[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    assert "w=6e-06" in first and "ng=2" in first
    # the second finger has its drain on c, so its source areas belong to a
    assert "ad=6e-12" in first and "as=5e-12" in first
    assert "pd=1.6e-05" in first and "ps=1.4e-05" in first


def test_other_length_and_type_stay_apart(tmp_path):
    done, merged = run(tmp_path, NETLIST)
    found = devices(merged)
    assert any("l=2u" in one and "ng=1" in one for one in found.values())
    assert any("sg13_lv_pmos" in one and "w=2e-06" in one for one in found.values())
    assert "X4 a vss cap_cmim" in merged and "C0 a vss 1.5f" in merged


def test_missing_and_garbled_netlists_fail(tmp_path):
    done, merged = run(tmp_path, None)
    assert done.returncode != 0 and not merged
    done, merged = run(tmp_path, "X0 a b c vss sg13_lv_nmos w=3u l=1u\n")
    assert done.returncode != 0 and not merged
    done, merged = run(tmp_path, NETLIST.replace("w=3u l=1u pre_layout=0\nX1", "w=3q l=1u pre_layout=0\nX1"))
    assert done.returncode != 0 and not merged
