# ----------------------------------------------------------------------------
# test_wired.py  wired bench against hand-computed cases
# ----------------------------------------------------------------------------
import copy
import json
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wired"
sys.path.insert(0, str(ROOT / "benches"))
import wired  # noqa: E402

KIT_SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
KIT_CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}


def small():
    """The small wiring, with the snippet's typical values."""
    sheet, cut = wired.read_tech(CASES / "extract_snippet.tech")
    return json.loads((CASES / "small_wires.json").read_text()), sheet, cut


def rewire_small(wires=None):
    data, sheet, cut = small()
    return wired.rewire((CASES / "small_core.spice").read_text(), wires or data, sheet, cut)


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# -- resistance arithmetic ---------------------------------------------------

def test_metal_cut_and_distributed():
    bar = {"layer": "Metal3", "length_um": 12.0, "width_um": 3.0}
    assert wired.element_resistance(bar, KIT_SHEET, KIT_CUT) == pytest.approx(0.352)   # 88 m x 4 squares
    strip = {"layer": "Metal1", "length_um": 18.6, "width_um": 0.24, "distributed": True}
    assert wired.element_resistance(strip, KIT_SHEET, KIT_CUT) == pytest.approx(0.110 * 77.5 / 3)
    assert wired.element_resistance({"layer": "Via1", "cuts": 27}, KIT_SHEET, KIT_CUT) == pytest.approx(1 / 3)
    assert wired.element_resistance({"layer": "TopVia2", "cuts": 2}, KIT_SHEET, KIT_CUT) == pytest.approx(0.55)


def test_one_element_is_its_resistance():
    assert wired.effective_resistance([("t", "g", 7.0)], {"t": 1.0}, "g") == pytest.approx(7.0)


def test_equal_parallel_branches():
    edges = [(f"t{k}", "g", 12.0) for k in range(4)]
    assert wired.effective_resistance(edges, {f"t{k}": 0.25 for k in range(4)}, "g") == pytest.approx(3.0)


def test_two_taps_on_a_line():
    # feed 2 ohm to the near tap, 4 ohm on to the far tap, half the current at each:
    # 2 x 1^2 + 4 x (1/2)^2 = 3 ohm, against 2 + 4 = 6 ohm for the far tap alone
    edges = [("g", "near", 2.0), ("near", "far", 4.0)]
    assert wired.effective_resistance(edges, {"near": 0.5, "far": 0.5}, "g") == pytest.approx(3.0)
    assert wired.effective_resistance(edges, {"far": 1.0}, "g") == pytest.approx(6.0)


def ladder(n, total):
    edges = [(f"n{k - 1}" if k > 1 else "g", f"n{k}", total / n) for k in range(1, n + 1)]
    return wired.effective_resistance(edges, {f"n{k}": 1.0 / n for k in range(1, n + 1)}, "g")


@pytest.mark.parametrize("n", [1, 2, 5, 16])
def test_ladder_exact(n):
    # segment j carries (n - j + 1)/n, so R_eff = (R/n) sum_k (k/n)^2 = R (n+1)(2n+1) / (6 n^2)
    assert ladder(n, 22.0) == pytest.approx(22.0 * (n + 1) * (2 * n + 1) / (6 * n * n), rel=1e-9)


def test_ladder_many_taps_is_a_third():
    assert ladder(400, 30.0) == pytest.approx(10.0, rel=0.01)


def test_floating_network_fails():
    with pytest.raises(wired.WireError, match="floating"):
        wired.effective_resistance([("t", "u", 1.0), ("v", "g", 1.0)], {"t": 1.0}, "g")


# -- current density ---------------------------------------------------------

def test_em_ratio_metal_and_cuts():
    metal = {"layer": "Metal1", "length_um": 5.0, "width_um": 0.5}
    cuts = {"layer": "Via1", "cuts": 2}
    assert wired.em_ratio(metal, -0.3e-3) == pytest.approx(0.6)       # 0.3 mA over 1 mA/um x 0.5 um
    assert wired.em_ratio(cuts, 0.6e-3) == pytest.approx(0.75)        # 0.6 mA over 2 x 0.4 mA
    assert wired.em_ratio({"layer": "TopMetal2", "width_um": 2.0}, 8e-3) == pytest.approx(0.25)


@pytest.mark.parametrize("ratios, first", [([0.2, 1.7, 0.9], 1), ([1.7, 0.2, 0.9], 0)])
def test_worst_in_both_orders(ratios, first):
    order = wired.worst(ratios)
    assert order[0] == first and ratios[order[-1]] == 0.2


# -- kit's tech file ---------------------------------------------------------

def test_tech_typical():
    sheet, cut = wired.read_tech(CASES / "extract_snippet.tech")
    assert sheet == pytest.approx({"Metal1": 0.100, "Metal2": 0.080, "Metal3": 0.081, "Metal4": 0.082,
                                   "Metal5": 0.083, "TopMetal1": 0.020, "TopMetal2": 0.010})
    assert cut == pytest.approx({"Via1": 8.0, "Via2": 8.1, "Via3": 8.2, "Via4": 8.3,
                                 "TopVia1": 2.0, "TopVia2": 1.0})


def test_tech_high():
    sheet, cut = wired.read_tech(CASES / "extract_snippet.tech", high=True)
    assert sheet["Metal1"] == pytest.approx(0.130) and sheet["TopMetal2"] == pytest.approx(0.014)
    assert cut["Via1"] == pytest.approx(16.0) and cut["TopVia2"] == pytest.approx(2.0)


def test_tech_missing_value_fails():
    wired.read_tech(CASES / "extract_no_via6_high.tech")                    # typical still whole
    with pytest.raises(wired.WireError, match="via6"):
        wired.read_tech(CASES / "extract_no_via6_high.tech", high=True)


def test_tech_missing_file_fails():
    with pytest.raises(wired.WireError, match="unreadable"):
        wired.read_tech(CASES / "no_such.tech")


def test_tech_without_block_fails():
    with pytest.raises(wired.WireError, match="no block"):
        wired.read_tech(CASES / "small_core.spice")


# -- wiring file -------------------------------------------------------------

def test_garbled_wiring_fails():
    with pytest.raises(wired.WireError, match="not JSON"):
        wired.read_wires(CASES / "garbled.json")


def test_missing_wiring_fails():
    with pytest.raises(wired.WireError, match="missing"):
        wired.read_wires(CASES / "no_such.json")


def checked(tmp_path, change):
    data = json.loads((CASES / "small_wires.json").read_text())
    change(data)
    path = tmp_path / "wires.json"
    path.write_text(json.dumps(data))
    return wired.read_wires(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["devices"]["Q"].pop("count"), "no count"),
    (lambda d: d["elements"][2].pop("width_um"), "no width_um"),
    (lambda d: d.pop("elements"), "no elements"),
    (lambda d: d["elements"][0].update(layer="Metal9"), "unknown layer"),
    (lambda d: d["elements"][0].update(width_um=0), "not positive"),
    (lambda d: d["elements"][3].update(cuts=-2), "not positive"),
    (lambda d: d["elements"][3].update(cuts=1.5), "whole"),
    (lambda d: d["elements"][0].update(colour="red"), "unknown key"),
    (lambda d: d.update(cell="other"), "cell"),
])
def test_schema_fails(tmp_path, change, message):
    with pytest.raises(wired.WireError, match=message):
        checked(tmp_path, change)


# -- netlist rewrite ---------------------------------------------------------

def test_rewire_terminals_and_resistors():
    text, resistors, effective = rewire_small()
    assert instance_line(text, "X0").split()[1:5] == ["c1", "wire_Q_0_b", "E1", "VEE"]
    assert instance_line(text, "X1").split()[1:5] == ["c1", "wire_Q_1_b", "wire_Q_1_e", "VEE"]
    assert instance_line(text, "X2").split()[1:3] == ["b1", "bx"]                # not named, not rewired
    assert instance_line(text, "X3").split()[1:3] == ["bx", "wire_Rs_1_b1"]      # b1 second
    assert instance_line(text, "X5").split()[1:3] == ["E1", "b2"]
    assert "Cw0 b1 VEE 1e-15" in text and "Cw1 E1 VEE 2e-15" in text

    # 1.0, 1/3, 2.0, 8/4, 8/2 and 0.081 x 10/0.81 ohm, before .ends
    assert [r["ohm"] for r in resistors] == pytest.approx([1.0, 1 / 3, 2.0, 2.0, 4.0, 1.0])
    lines = text.splitlines()
    assert lines.index(instance_line(text, "Rwire5")) < lines.index(".ends lna_core")
    assert instance_line(text, "Rwire3").split()[1:4] == ["wire_b1_rail_1", "b1", "2"]
    assert instance_line(text, "Rwire4").split()[1:4] == ["wire_Rs_1_b1", "b1", "4"]

    # 2 x 1^2 + 2 x (1/2)^2 + 1 x (1/2)^2 + (1/3) x (1/2)^2
    assert effective == pytest.approx({"r_b1_q_b_ohm": 2 + 0.5 + 0.25 + 1 / 12,
                                       "r_b1_rs_b1_ohm": 4.0, "r_e1_q_e_ohm": 1.0})


def test_unconnected_terminal_fails():
    data, _, _ = small()
    data["elements"].append({"net": "b1", "a": "Rs.0.b1", "b": "b1/stub", "layer": "Via1", "cuts": 1})
    with pytest.raises(wired.WireError, match="terminal node Rs.0.b1 on net b1 reaches no net"):
        rewire_small(data)


def test_net_reaching_no_extraction_net_fails():
    data, _, _ = small()
    data["elements"].append({"net": "c1", "a": "Q.0.c", "b": "c1/stub", "layer": "Via1", "cuts": 1})
    with pytest.raises(wired.WireError, match="c1 reach no net of the extraction"):
        rewire_small(data)


def test_unknown_net_fails():
    data, _, _ = small()
    data["elements"][3]["b"] = "b7"
    with pytest.raises(wired.WireError, match="unknown node b7"):
        rewire_small(data)


def test_element_across_two_nets_fails():
    data, _, _ = small()
    data["elements"][4]["b"] = "E1"
    with pytest.raises(wired.WireError, match="reach nets b1, e1"):
        rewire_small(data)


def test_short_net_label():
    # a label that names no net stands for the one net its elements reach
    data, _, _ = small()
    for element in data["elements"][:5]:
        element["net"] = "base"
    _, _, effective = rewire_small(data)
    assert effective["r_base_q_b_ohm"] == pytest.approx(2 + 0.5 + 0.25 + 1 / 12)
    data["elements"][5]["net"] = "base"                       # reaches E1 as well
    with pytest.raises(wired.WireError, match="reach nets b1, e1"):
        rewire_small(data)


def test_two_labels_for_one_net_fail():
    data, _, _ = small()
    data["elements"][4]["net"] = "base"
    data["elements"][4]["a"] = "b1/other"
    with pytest.raises(wired.WireError, match="both reach net b1"):
        rewire_small(data)


def test_terminal_on_another_net_fails():
    data, _, _ = small()
    data["elements"][5]["a"] = "Q.1.b"                        # a base in E1's wiring
    with pytest.raises(wired.WireError, match="Q.1.b is on net b1"):
        rewire_small(data)


@pytest.mark.parametrize("cls, count", [("Q", 3), ("Rs", 1), ("Cb", 2)])
def test_count_mismatch_fails(cls, count):
    data, _, _ = small()
    data["devices"][cls]["count"] = count
    with pytest.raises(wired.WireError, match=f"device class {cls}: "):
        rewire_small(data)


def test_instance_beyond_count_fails():
    data, _, _ = small()
    data["elements"][0]["a"] = "Q.2.b"
    with pytest.raises(wired.WireError, match="has 2 instances"):
        rewire_small(data)


# -- decks -------------------------------------------------------------------

def test_deck_substitutions():
    text = wired.wired_deck((ROOT / "benches" / "noise.sp").read_text(), "/kit/r3_cmc.osdi", "noise.sp",
                            "print @r.xdut.rwire0[i]\n")
    assert ".include header.spice\n.include core_wired.spice\n.include board.sp\n" in text
    assert "../cells/lna.sp" not in text
    assert "\n.param iref_scale=1\n" in text and "vdd=1.8" not in text
    assert ".control\nset num_threads=1\npre_osdi /kit/r3_cmc.osdi\n" in text
    assert "VCC_CORE VEE_CORE VCC 0 lna_board c_extra={c_extra} e1_rail=0\n" in text
    assert "\nop\nprint @r.xdut.rwire0[i]\n" in text


def test_header_parameters_win_over_the_deck():
    text = wired.wired_deck((ROOT / "benches" / "sparams.sp").read_text(), "/kit/r3_cmc.osdi", "sparams.sp",
                            header_params=["vdd", "iref_scale"])
    assert "iref_scale=1" not in text and "vdd=1.8" not in text
    assert not re.search(r"^\.param[ \t]*$", text, re.M)      # no empty .param line is left
    assert "\n.param c_extra=0 " in text                       # a deck's own parameter stays
    text = wired.wired_deck((ROOT / "benches" / "sparams.sp").read_text(), "/kit/r3_cmc.osdi", "sparams.sp",
                            header_params=["vdd", "iref_scale", "c_extra", "c_allpass"])
    assert not re.search(r"^\.param", text, re.M)              # nor one left with only its comment
    assert "c_extra={c_extra}" in text
    assert "{iref_scale*0.5m" in text


def test_deck_without_its_text_fails():
    text = (ROOT / "benches" / "sparams.sp").read_text().replace("lna_board", "other_board")
    with pytest.raises(wired.WireError, match="XBRD"):
        wired.wired_deck(text, "/kit/r3_cmc.osdi", "sparams.sp")


def test_currents_read_and_missing_fails():
    resistors = [{"name": "Rwire0"}, {"name": "Rwire1"}]
    log = "@r.xdut.rwire0[i] = 2.5e-04\n@r.xdut.rwire1[i] = -1.0e-03\n"
    assert wired.read_currents(log, resistors) == pytest.approx([2.5e-4, -1e-3])
    with pytest.raises(wired.WireError, match="Rwire1"):
        wired.read_currents(log.splitlines()[0], resistors)


def test_bench_without_wiring_exits_with_error(tmp_path):
    kit = tmp_path / "kit"
    (kit / wired.TECH).parent.mkdir(parents=True)
    (kit / wired.TECH).write_text((CASES / "extract_snippet.tech").read_text())
    (kit / wired.OSDI).parent.mkdir(parents=True)
    (kit / wired.OSDI).write_text("")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(kit),
                       OURUWB_WIRES=str(tmp_path / "absent.wires.json"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "wired.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ") and "absent.wires.json: missing" in result.stdout
