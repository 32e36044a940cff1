import os

import pytest

from tools import merge_fingers

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def transistors(lines):
    return [merge_fingers.parse_transistor(line.replace(" nf=", " xnf=")) for line in lines
            if merge_fingers.parse_transistor_merged(line)]


def test_flipped_fingers_merge_with_areas_on_their_nets():
    merged = merge_fingers.merge(read_case("fingers.spice"))
    devices = transistors(merged)
    assert len(devices) == 2
    pair = devices[0]["parameters"]
    assert float(pair["w"]) == pytest.approx(2.0)
    assert pair["xnf"] == "2"
    assert devices[0]["drain"] == "a" and devices[0]["source"] == "mid"
    assert float(pair["ad"]) == pytest.approx(0.58)
    assert float(pair["as"]) == pytest.approx(0.4)
    assert float(pair["pd"]) == pytest.approx(5.16)


def test_other_length_stays_apart_and_other_lines_are_kept():
    merged = merge_fingers.merge(read_case("fingers.spice"))
    devices = transistors(merged)
    assert devices[1]["parameters"]["l"] == "0.3"
    assert devices[1]["parameters"]["xnf"] == "1"
    text = "".join(merged)
    assert "cap_mim_m3_1 l=4 w=4" in text
    assert "res_high_po_0p35 l=6" in text
    assert "Cw0 a vss 1.5e-15" in text


def test_unreadable_transistor_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29\n"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.2 pd=1 ps=1 junk\n"])


def test_missing_file_and_empty_netlist_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]) == 1
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
