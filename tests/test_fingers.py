import re

import pytest

from rawiqmodulator.fingers import NetlistError, instance, main, merge, number, schematic_devices, subcircuits
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "fingers" / "core.spice"


def devices(lines):
    """Merged transistors by their drain, gate and source, with their parameters."""
    found = {}
    for line in lines:
        if line.startswith("XM"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:4])] = {key: float(value) for key, value in params.items()}
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge(CASE.read_text().splitlines()))
    pair = merged[("out", "in", "tail")]
    assert pair["nf"] == 3
    assert pair["w"] == pytest.approx(15)
    assert pair["l"] == pytest.approx(0.5)


def test_flipped_finger_keeps_its_own_drain_and_source():
    pair = devices(merge(CASE.read_text().splitlines()))[("out", "in", "tail")]
    assert (pair["ad"], pair["as"]) == pytest.approx((3, 6))
    assert (pair["pd"], pair["ps"]) == pytest.approx((30, 60))


def test_bulk_net_becomes_the_source():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert ("tail", "vss", "vss") in merged
    assert merged[("tail", "vss", "vss")]["nf"] == 2


def test_other_lengths_and_gates_stay_apart():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert set(merged) == {("out", "in", "tail"), ("vss", "vss", "vss"), ("tail", "vss", "vss")}
    assert merged[("vss", "vss", "vss")]["as"] == pytest.approx(4000)


def test_resistors_and_capacitors_are_kept():
    lines = merge(CASE.read_text().splitlines())
    assert "X4 vdd out vss sky130_fd_pr__res_high_po_5p73 l=1.8" in lines
    assert "C0 out vss 12.5f" in lines and "C1 in out 1e-15" in lines
    assert lines[-1] == ".ends core"


@pytest.mark.parametrize(
    "text, value",
    [("2", 2.0), ("1.5k", 1500.0), ("4.45104k", 4451.04), ("3meg", 3e6), ("12.5f", 12.5e-15), ("1e-15", 1e-15)],
)
def test_number_suffixes(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize(
    "line, message",
    [
        ("X9 out in tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 w=5 l=0.5", "without ps"),
        ("X9 out in tail vss sky130_fd_pr__nfet_01v8 ad=1x pd=10 as=2 ps=20 w=5 l=0.5", "not a number"),
        ("X9 out in tail sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5", "four-terminal"),
        ("+ ad=1", "continuation"),
    ],
)
def test_garbled_lines_fail(line, message):
    lines = CASE.read_text().splitlines()
    lines.insert(3, line)
    with pytest.raises(NetlistError, match=message):
        merge(lines)


def test_fingers_of_another_width_stay_apart():
    lines = CASE.read_text().splitlines()
    lines.insert(3, "X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1 ps=1 w=6 l=0.5")
    dummies = [line.split() for line in merge(lines) if line.startswith("XM") and line.split()[1:5] == ["vss"] * 4]
    assert sorted(float(fields[7].split("=")[1]) for fields in dummies) == [5, 6]


def test_netlist_without_transistors_fails():
    with pytest.raises(NetlistError, match="no sky130 transistor"):
        merge([".subckt empty a b", "R0 a b 1k", ".ends empty"])


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert main([str(CASE), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* merged from core.spice by rawiqmodulator.fingers: 6 fingers as 3 devices")
    assert len(re.findall(r"^XM\d+ ", text, re.M)) == 3
    assert "6 fingers merged into 3 devices" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


SCHEMATIC = ROOT / "tests" / "cases" / "fingers" / "core_schematic.spice"


def named(lines):
    """Merged transistors by their name, with their nets and parameters."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "xX" and "fet" in line:
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (tuple(fields[1:5]), {key: float(value) for key, value in params.items()})
    return found


def test_schematic_names_and_terminal_order():
    merged = named(merge(CASE.read_text().splitlines(), schematic=schematic_devices([SCHEMATIC], "core")))
    nets, params = merged["xa_xin"]
    assert nets == ("tail", "in", "out", "vss")
    assert (params["ad"], params["as"]) == pytest.approx((6, 3))
    assert (params["pd"], params["ps"]) == pytest.approx((60, 30))
    assert merged["xtail"][0] == ("tail", "vss", "vss", "vss")


def test_dummies_keep_a_number():
    merged = named(merge(CASE.read_text().splitlines(), schematic=schematic_devices([SCHEMATIC], "core")))
    assert merged["XM0"][0] == ("vss", "vss", "vss", "vss")
    assert set(merged) == {"xa_xin", "xtail", "XM0"}


def test_schematic_device_missing_from_the_layout_fails(tmp_path):
    schematic = tmp_path / "extra.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(
        "xtail tail", "xspare out vdd tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=1 as=1 pd=1 ps=1\nxtail tail"))
    with pytest.raises(NetlistError, match="no extracted device for xspare"):
        merge(CASE.read_text().splitlines(), schematic=schematic_devices([schematic], "core"))


def test_unknown_schematic_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit nocell"):
        schematic_devices([SCHEMATIC], "nocell")


def test_command_takes_the_schematic(tmp_path):
    target = tmp_path / "merged.spice"
    assert main([str(CASE), str(target), "--schematic", str(SCHEMATIC), "--cell", "core"]) == 0
    assert re.search(r"^xa_xin tail in out vss ", target.read_text(), re.M)


def test_schematic_needs_its_cell(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(CASE), str(tmp_path / "merged.spice"), "--schematic", str(SCHEMATIC)])
    assert stop.value.code == 2
    assert not (tmp_path / "merged.spice").exists()


ARRAY = ROOT / "tests" / "cases" / "fingers" / "array.spice"
ARRAY_SCHEMATIC = ROOT / "tests" / "cases" / "fingers" / "array_schematic.spice"


def test_parallel_instances_share_the_fingers_by_their_nf():
    merged = named(merge(ARRAY.read_text().splitlines(), schematic=schematic_devices([ARRAY_SCHEMATIC], "array")))
    assert set(merged) == {"xsink_0", "xsink_1", "XM0"}
    nets, params = merged["xsink_0"]
    assert nets == ("drain", "gate", "vss", "vss")
    assert (params["nf"], params["w"]) == pytest.approx((2, 1.68))
    # the second finger is drawn the other way round, so its drain area is its source field
    assert (params["ad"], params["as"]) == pytest.approx((0.45, 0.7))
    assert (params["pd"], params["ps"]) == pytest.approx((4.2, 5.2))
    nets, params = merged["xsink_1"]
    assert (params["nf"], params["w"]) == pytest.approx((1, 0.84))
    assert (params["ad"], params["as"]) == pytest.approx((0.25, 0.5))


def test_parallel_instances_need_every_finger(tmp_path):
    schematic = tmp_path / "array.spice"
    schematic.write_text(ARRAY_SCHEMATIC.read_text().replace("w=0.84 nf=1", "w=1.68 nf=2"))
    with pytest.raises(NetlistError, match="3 fingers on the nets of xsink_0, xsink_1, which have 4"):
        merge(ARRAY.read_text().splitlines(), schematic=schematic_devices([schematic], "array"))


def test_fractional_fingers_fail(tmp_path):
    schematic = tmp_path / "array.spice"
    schematic.write_text(ARRAY_SCHEMATIC.read_text().replace("nf=1 ", "nf=1.5 "))
    with pytest.raises(NetlistError, match="not a whole number"):
        schematic_devices([schematic], "array")


def test_schematic_continuation_lines_join_their_line(tmp_path):
    schematic = tmp_path / "continued.spice"
    text = SCHEMATIC.read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    words = header.split()
    continued = " ".join(words[:3]) + "\n+ " + " ".join(words[3:])
    schematic.write_text(text.replace(header, continued))
    assert schematic_devices([schematic], "core") == schematic_devices([SCHEMATIC], "core")


def test_schematic_continuation_with_nothing_to_continue_fails(tmp_path):
    schematic = tmp_path / "orphan.spice"
    schematic.write_text("+ a b c\n" + SCHEMATIC.read_text())
    with pytest.raises(NetlistError, match="no line to continue"):
        schematic_devices([schematic], "core")


COPIES_SCHEMATIC = ROOT / "tests" / "cases" / "fingers" / "copies_schematic.spice"


def test_copies_stay_one_line_with_m_and_mult():
    lines = merge(ARRAY.read_text().splitlines(), schematic=schematic_devices([COPIES_SCHEMATIC], "array"))
    merged = named(lines)
    assert set(merged) == {"xsink", "XM0"}
    nets, params = merged["xsink"]
    assert nets == ("drain", "gate", "vss", "vss")
    assert (params["w"], params["nf"], params["m"], params["mult"]) == pytest.approx((0.84, 1, 3, 3))
    # one copy's share of the three fingers, the second of which is drawn the other way round
    assert (params["ad"], params["as"]) == pytest.approx((0.7 / 3, 1.2 / 3), rel=1e-5)
    assert (params["pd"], params["ps"]) == pytest.approx((6.5 / 3, 8.3 / 3), rel=1e-5)


def test_copies_need_every_finger(tmp_path):
    schematic = tmp_path / "copies.spice"
    schematic.write_text(COPIES_SCHEMATIC.read_text().replace("m=3 mult=3", "m=4 mult=4"))
    with pytest.raises(NetlistError, match="3 fingers on the nets of xsink, which have 4"):
        merge(ARRAY.read_text().splitlines(), schematic=schematic_devices([schematic], "array"))


def test_fractional_copies_fail(tmp_path):
    schematic = tmp_path / "copies.spice"
    schematic.write_text(COPIES_SCHEMATIC.read_text().replace("m=3 ", "m=2.5 "))
    with pytest.raises(NetlistError, match="not a whole number of copies"):
        schematic_devices([schematic], "array")


def test_copies_of_a_subcircuit_fail(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("xa out in tail vss half", "xa out in tail vss half m=2"))
    with pytest.raises(NetlistError, match="copies of a subcircuit"):
        schematic_devices([schematic], "core")


def test_command_writes_copies(tmp_path):
    target = tmp_path / "merged.spice"
    assert main([str(ARRAY), str(target), "--schematic", str(COPIES_SCHEMATIC), "--cell", "array"]) == 0
    line = next(line for line in target.read_text().splitlines() if line.startswith("xsink "))
    assert " w=0.84 nf=1 m=3 mult=3 " in line


def copies_without_their_mult(paths):
    """Instances whose mult differs from their m: LVS multiplies by m alone and never reads mult."""
    wrong = []
    for name, (_, lines) in subcircuits(paths).items():
        for line, where in lines:
            label, _, _, params = instance(line, where)
            if ("m" in params or "mult" in params) and number(params.get("m", "1")) != number(params.get("mult", "1")):
                wrong.append(f"{name}.{label}")
    return wrong


def test_project_copies_carry_their_mult():
    paths = sorted((ROOT / "spice").glob("*.spice"))
    assert paths
    assert copies_without_their_mult(paths) == []


def test_copies_without_their_mult_are_found(tmp_path):
    schematic = tmp_path / "copies.spice"
    schematic.write_text(COPIES_SCHEMATIC.read_text().replace("mult=3", "mult=2"))
    assert copies_without_their_mult([schematic]) == ["array.xsink"]
