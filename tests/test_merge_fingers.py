from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, main, merge_netlist, number

CASES = Path(__file__).resolve().parent / "cases"
FINGERS = CASES / "fingers.spice"
SCHEMATIC = CASES / "fingers_schematic.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            found[fields[0]] = (nodes, params)
    return found


def garbled(tmp_path, old, new):
    path = tmp_path / "garbled.spice"
    text = FINGERS.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_fingers_merge_with_mult_and_summed_junctions():
    merged = instances(merge_netlist(FINGERS, SCHEMATIC))
    assert list(merged) == ["X0", "X3", "X4", "X6", "X7", "X9", "X10", "X11", "X12", "X13"]

    # X1 is flipped and X2 spells its length 0.50
    nodes, params = merged["X0"]
    assert nodes == ["a", "g", "mid", "vss", NFET]
    assert params["m"] == params["mult"] == "3"
    assert float(params["ad"]) == pytest.approx(2.7 / 3)
    assert float(params["as"]) == pytest.approx(1.5 / 3)
    assert float(params["pd"]) == pytest.approx(18 / 3)
    assert float(params["ps"]) == pytest.approx(10 / 3)
    assert (params["w"], params["l"]) == ("4", "0.5")

    nodes, params = merged["X4"]
    assert nodes[:4] == ["b", "mid", "vdd", "vdd"]
    assert params["m"] == params["mult"] == "2"
    assert float(params["ad"]) == pytest.approx(1.8 / 2)
    assert float(params["as"]) == pytest.approx(1.2 / 2)
    assert float(params["pd"]) == pytest.approx(12 / 2)
    assert float(params["ps"]) == pytest.approx(8 / 2)


def test_junction_totals_kept():
    def totals(text):
        sums = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
        for nodes, params in instances(text).values():
            for key in sums:
                sums[key] += number(params.get(key, "0")) * int(params.get("m", "1"))
        return sums

    merged = totals(merge_netlist(FINGERS, SCHEMATIC))
    assert sum(merged.values()) == pytest.approx(sum(totals(FINGERS.read_text()).values()))
    assert merged["ad"] + merged["as"] == pytest.approx(20.2)


def test_single_devices_untouched():
    merged = instances(merge_netlist(FINGERS, SCHEMATIC))
    assert "m" not in merged["X3"][1] and "mult" not in merged["X3"][1]
    assert merged["X3"][1]["w"] == "2"
    assert merged["X6"][0][:4] == ["b", "a", "vdd", "vdd"]
    assert "m" not in merged["X6"][1]


def test_capacitors_merge_by_plate_order():
    merged = instances(merge_netlist(FINGERS, SCHEMATIC))
    assert merged["X7"] == (["g", "vss", MIM], {"l": "5", "w": "5", "m": "2", "mult": "2"})
    assert merged["X9"] == (["vss", "g", MIM], {"l": "5", "w": "5"})


def test_resistors_stay_apart():
    merged = instances(merge_netlist(FINGERS, SCHEMATIC))
    assert merged["X10"] == merged["X11"] == (["a", "b", "vss", "sky130_fd_pr__res_high_po_0p35"], {"l": "20"})


def test_extended_drain_keeps_its_orientation():
    merged = instances(merge_netlist(FINGERS, SCHEMATIC))
    nodes, params = merged["X12"]
    assert nodes[:4] == ["a", "g", "b", "vss"]
    assert params["m"] == params["mult"] == "2"
    assert (float(params["ad"]), float(params["as"])) == (2.5, 1.0)
    assert merged["X13"][0][:4] == ["b", "g", "a", "vss"]
    assert "m" not in merged["X13"][1]


def test_capacitors_kept_and_floating_metal_tied():
    lines = merge_netlist(FINGERS, SCHEMATIC).splitlines()
    capacitors = [line.split()[1:] for line in lines if line.startswith("C")]
    assert capacitors == [["a", "mid", "1.5e-15"], ["b", "island", "5e-16"], ["g", "vss", "2.25e-15"]]
    assert [line for line in lines if line.startswith("R")] == ["Rfloat0 island 0 1e15"]


def test_negative_capacitor_kept(tmp_path):
    text = merge_netlist(garbled(tmp_path, "C0 mid a 1.5f", "C0 mid a -0.2f"), SCHEMATIC)
    assert "C0 a mid -2e-16" in text.splitlines()


def test_schematic_name_and_port_order():
    lines = merge_netlist(FINGERS, SCHEMATIC).splitlines()
    assert lines[0] == "* fingers_schematic, flat Magic extraction, 15 devices in 10 instances (10 MOS fingers in 6)"
    assert lines[1] == ".subckt fingers_schematic vdd vss a b"
    assert lines[-1] == ".ends fingers_schematic"


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("0.42634p", 4.2634e-13), ("2meg", 2e6),
                                         ("3", 3.0), ("1e-15", 1e-15), ("7fF", 7e-15), ("f", None), ("1.2.3", None)])
def test_numbers(text, value):
    assert number(text) == (None if value is None else pytest.approx(value))


def test_kept_nets():
    merge_netlist(FINGERS, SCHEMATIC, keep=["mid", "g"])
    with pytest.raises(NetlistError, match="no net hold"):
        merge_netlist(FINGERS, SCHEMATIC, keep=["mid", "hold"])


def test_garbled_case_fails():
    with pytest.raises(NetlistError, match="unexpected line: R0"):
        merge_netlist(CASES / "fingers_garbled.spice", SCHEMATIC)


@pytest.mark.parametrize("old, new, fault", [
    (".ends", "", "no .ends"),
    (".ends", ".ends\nX99 a g vss vss sky130_fd_pr__nfet_g5v0d10v5", "line after .ends"),
    (".subckt cell_flat b a vdd vss", "", "outside the subcircuit"),
    (".ends", ".subckt other a\n.ends", "a second .subckt"),
    ("C0 mid a 1.5f", "C0 mid a", "cannot read capacitor"),
    ("C0 mid a 1.5f", "C0 mid a 1..5f", "cannot read capacitor"),
    (" ad=0.3 pd=2", "", "X1 has no ad, pd"),
    ("w=2 l=0.5", "w=two l=0.5", "X3 has w=two, not a number"),
    ("ps=6 w=6 l=1\nX6", "ps=6 w=6 l=1 m=2\nX6", "X5 is already multiplied"),
    ("l=20\nX11", "l=20 mult=2\nX11", "X10 is already multiplied"),
    ("X6 b a vdd vdd", "X6 b a vdd", "X6 has 3 terminals"),
    ("X7 g vss sky130_fd_pr__cap_mim_m3_1", "X7 g sky130_fd_pr__cap_mim_m3_1", "cannot read instance"),
    ("l=5 w=5\nX8", "l=5 w=5 w=6\nX8", "cannot read parameter 'w=6'"),
    ("l=5 w=5\nX8", "l=5 w=\nX8", "cannot read parameter 'w='"),
    ("\n.subckt", "\n+ w=1\n.subckt", "continuation with nothing before it"),
    (".subckt cell_flat b a vdd vss", ".subckt cell_flat b a vdd vss c", "differ from the schematic"),
])
def test_bad_netlists_fail(tmp_path, old, new, fault):
    with pytest.raises(NetlistError, match=fault):
        merge_netlist(garbled(tmp_path, old, new), SCHEMATIC)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt cell_flat b a vdd vss\nC0 a b 1f\n.ends\n")
    with pytest.raises(NetlistError, match="no devices"):
        merge_netlist(path, SCHEMATIC)


def test_missing_files_fail(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        merge_netlist(tmp_path / "missing.spice", SCHEMATIC)
    with pytest.raises(NetlistError, match="no .subckt$"):
        merge_netlist(CASES / "empty.txt", SCHEMATIC)

    other = tmp_path / "other.spice"
    other.write_text(".subckt fingers_schematic vdd vss a b\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt other"):
        merge_netlist(FINGERS, other)


def test_command_writes_nothing_on_failure(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert main([str(FINGERS), str(SCHEMATIC), str(output), "--keep", "phi"]) == 1
    assert not output.exists()
    assert "no net phi" in capsys.readouterr().err
    assert main([str(FINGERS), str(SCHEMATIC), str(output), "--keep", "mid"]) == 0
    assert output.read_text().startswith("* fingers_schematic,")
