import json
import re
import shutil
from pathlib import Path

import pytest

from layout import merge

CASES = Path(__file__).resolve().parent / "cases" / "merge"
FILES = ["pair.sp", "half.sp", "pair.spice", "flat.spice", "flat.ext", "pair.devices.json"]


@pytest.fixture
def case(tmp_path):
    for name in FILES:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run(folder):
    return merge.merge("pair", folder / "pair.spice", folder / "flat.ext", folder / "flat.spice",
                       folder / "pair.devices.json", folder / "pair.sp")


def devices(text):
    """{name: (nodes, {parameter: value})} of the merged MOS lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X" and "sg13_lv" in line:
            params = {key: merge.number(value, "test") for key, value in (word.split("=") for word in words[6:])}
            found[words[0]] = (words[1:5], params)
    return found


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# merging

def test_fingers_of_each_device_merge_into_one(case):
    text, summary = run(case)
    found = devices(text)
    assert sorted(found) == ["X1_XMn", "X1_XMp", "X2_XMn", "X2_XMp", "XMd"]
    nodes, params = found["X1_XMp"]
    assert nodes == ["b", "a", "vdd", "vdd"]
    assert params["w"] == pytest.approx(6e-6)
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(1.8e-12)
    assert params["ps"] == pytest.approx(7.2e-6)
    assert "10 MOS fingers merged into 5 devices, 1 dummies left out" in summary


def test_fingers_facing_both_ways_add_their_junctions_to_the_right_terminal(case):
    # one finger of XMd has its drain on b, the other on vss
    nodes, params = devices(run(case)[0])["XMd"]
    assert nodes == ["b", "a", "vss", "vss"]
    assert params["ad"] == pytest.approx(0.8e-12)
    assert params["as"] == pytest.approx(1.6e-12)
    assert params["pd"] == pytest.approx(4.8e-6)
    assert params["ps"] == pytest.approx(9.6e-6)


def test_wiring_capacitors_and_other_devices_are_kept(case):
    text = run(case)[0]
    assert "Cw0 a b 1.5f" in text
    assert "Cw2 net_1_2 vss 0.3f" in text
    assert "Rfloat0 net_1_2 0 1e15" in text
    assert "X11 a vss cap_cmim l=10u w=10u" in text
    assert text.startswith("* pair, ")
    assert ".subckt pair a b vdd vss" in text
    assert "X10" not in text


def test_two_cells_on_the_same_nets_stay_apart(case):
    found = devices(run(case)[0])
    assert found["X1_XMn"][1]["w"] == pytest.approx(2e-6)
    assert found["X2_XMn"][1]["w"] == pytest.approx(2e-6)
    assert found["X1_XMn"][1]["ad"] == pytest.approx(1.0e-12)
    assert found["X2_XMn"][1]["ad"] == pytest.approx(1.2e-12)


def test_placements_decide_which_cell_a_finger_belongs_to(case):
    record = json.loads((case / "pair.devices.json").read_text())
    for entry in record["devices"]:
        entry["device"] = {"X1/XMn": "X2/XMn", "X2/XMn": "X1/XMn"}.get(entry["device"], entry["device"])
    (case / "pair.devices.json").write_text(json.dumps(record))
    found = devices(run(case)[0])
    assert found["X1_XMn"][1]["ad"] == pytest.approx(1.2e-12)
    assert found["X2_XMn"][1]["ad"] == pytest.approx(1.0e-12)


# refusals

def test_unequal_finger_widths_are_refused(case):
    # XMd's two fingers become 2.5 and 1.5 um, still 4 um in all
    for name in ("pair.spice", "flat.spice"):
        text = (case / name).read_text()
        text = re.sub(r"(X8 .*) w=2u", r"\1 w=2.5u", text)
        text = re.sub(r"(X9 .*) w=2u", r"\1 w=1.5u", text)
        (case / name).write_text(text)
    edit(case / "flat.ext", "1840 0 1841 1 l=100 w=400", "1840 0 1841 1 l=100 w=300")
    edit(case / "flat.ext", "1700 0 1701 1 l=100 w=400", "1700 0 1701 1 l=100 w=500")
    with pytest.raises(merge.MergeError, match="XMd has fingers of unequal widths"):
        run(case)


def test_a_width_off_the_schematic_is_refused(case):
    edit(case / "pair.sp", "w=4u", "w=4.1u")
    with pytest.raises(merge.MergeError, match="XMd is 4 um by 0.5 um in 2 fingers, where the schematic has 4.1 um"):
        run(case)


def test_a_finger_outside_every_placement_is_refused(case):
    record = json.loads((case / "pair.devices.json").read_text())
    record["devices"] = [entry for entry in record["devices"] if entry["device"] != "XMd"]
    (case / "pair.devices.json").write_text(json.dumps(record))
    with pytest.raises(merge.MergeError, match=r"finger at \([89]\.[25]00, 0\.000\) um lies in 0 placed devices"):
        run(case)


def test_a_finger_on_other_nets_than_its_device_is_refused(case):
    edit(case / "half.sp", "XMp out in vdd vdd", "XMp in out vdd vdd")
    with pytest.raises(merge.MergeError, match="a finger of X1/XMp, is on b a vdd vdd"):
        run(case)


def test_a_schematic_device_with_no_finger_is_refused(case):
    edit(case / "pair.sp", "XC1 a vss", "XMe b a vss vss sg13_lv_nmos w=1u l=0.5u\nXC1 a vss")
    with pytest.raises(merge.MergeError, match="no finger was found for XMe"):
        run(case)


@pytest.mark.parametrize("name", FILES)
def test_a_missing_input_is_refused(case, name):
    (case / name).unlink()
    with pytest.raises(merge.MergeError, match="no file|has no .subckt|no subcircuit"):
        run(case)


@pytest.mark.parametrize("name, old, new, message", [
    ("flat.ext", '"label3x" 200 8000,240 "label3x" 200 8000,240', '"label3x" 200 8000,240', "a MOS needs"),
    ("flat.ext", "scale 1000 1 0.5\n", "", "a device comes before the scale"),
    ("flat.ext", "12000,320", "12000;320", "not an area and a perimeter"),
    ("pair.spice", "X4 b a vdd vdd sg13_lv_pmos ad=0.9p", "X4 b a vdd vdd sg13_lv_pmos ad=", "cannot read"),
    ("pair.spice", "w=1u l=0.5u pre_layout=0\nX1", "w=1u l=0.5u pre_layout=0\nX1 a", "not the same device"),
    ("flat.spice", "X3 a_30_40# a_10_20#", "X3 a_10_20# a_10_20#", "both"),
    ("pair.devices.json", '"unit": "um"', '"unit": "nm"', "not of pair in um"),
    ("pair.devices.json", '"box": [0.0, 0.0, 2.0, 1.0]', '"box": [0.0, 0.0, 2.0]', "not x0 y0 x1 y1"),
    ("pair.devices.json", '{"cell"', '{cell', "not a record"),
])
def test_a_garbled_input_is_refused(case, name, old, new, message):
    edit(case / name, old, new)
    with pytest.raises(merge.MergeError, match=message):
        run(case)


def test_the_command_writes_the_netlist_or_fails(case, capsys):
    out = case / "out" / "pair.spice"
    arguments = ["pair", "--netlist", str(case / "pair.spice"), "--ext", str(case / "flat.ext"),
                 "--magic", str(case / "flat.spice"), "--devices", str(case / "pair.devices.json"),
                 "--schematic", str(case / "pair.sp"), "--out", str(out)]
    assert merge.main(arguments) == 0
    assert "XMd b a vss vss" in out.read_text()
    (case / "flat.ext").write_text("garbage\n")
    assert merge.main(arguments) == 1
    assert "merge: " in capsys.readouterr().err
