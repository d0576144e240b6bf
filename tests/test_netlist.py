# ============================================================================
# test_netlist.py    Finger merging on small netlists
# ============================================================================
import subprocess
import sys

import pytest

from outgap import netlist
from outgap.waveform import MeasurementError

FINGERS = """* cell, extracted
.subckt cell a b vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.57p ps=3.38u w=2u l=0.13u
X1 vss in out vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.57p ps=3.38u w=2u l=0.13u
X3 out in vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.57p ps=3.38u w=4u l=0.13u
X4 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u
C0 out vss 1.5f
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            parameters = dict(field.split("=") for field in fields[6:])
            found[(fields[1], fields[2], fields[3], fields[5], parameters["l"])] = parameters
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(netlist.merge_fingers(FINGERS))
    nmos = merged[("out", "in", "vss", "sg13_lv_nmos", "0.13u")]
    assert float(nmos["w"]) == pytest.approx(6e-6)
    assert nmos["ng"] == "3"
    # the finger drawn the other way round gives its source area to out
    assert float(nmos["ad"]) == pytest.approx(0.38e-12 * 3, rel=1e-6, abs=0)
    assert float(nmos["as"]) == pytest.approx(0.57e-12 * 3, rel=1e-6, abs=0)
    assert float(nmos["pd"]) == pytest.approx(2.38e-6 * 3)


def test_other_devices_and_lines_stay():
    text = netlist.merge_fingers(FINGERS)
    merged = devices(text)
    assert float(merged[("out", "in", "vdd", "sg13_lv_pmos", "0.13u")]["w"]) == pytest.approx(4e-6)
    assert merged[("out", "in", "vss", "sg13_lv_nmos", "0.5u")]["ng"] == "1"
    assert len(merged) == 3
    assert "C0 out vss 1.5f" in text and ".ends cell" in text


def test_a_device_with_fingers_counts_each():
    # w is the width over all of a device's fingers, as in the kit's model
    text = "X0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2 ad=1p as=1p pd=1u ps=1u\n" \
           "X1 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u\n"
    merged = devices(netlist.merge_fingers(text))[("d", "g", "s", "sg13_lv_nmos", "0.13u")]
    assert float(merged["w"]) == pytest.approx(3e-6) and merged["ng"] == "3"


@pytest.mark.parametrize("line", ["X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u",
                                  "X0 d g s b sg13_lv_nmos w=1q l=0.13u ad=1p as=1p pd=1u ps=1u",
                                  "X0 d g s b sg13_lv_nmos w l=0.13u ad=1p as=1p pd=1u ps=1u"])
def test_a_garbled_device_fails(line):
    with pytest.raises(MeasurementError):
        netlist.merge_fingers(line + "\n")


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "outgap.netlist", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no such netlist" in result.stderr
