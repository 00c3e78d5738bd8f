import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import reduce_extracted  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "reduce_extracted.py"
CASES = Path(__file__).resolve().parent / "cases"


def reduced(text):
    return reduce_extracted.reduce(text.splitlines())


def test_fingers_merge_either_way_round():
    lines = reduced(
        ".subckt cell d g s\n"
        "X0 d g s s sg13_lv_pmos ad=0.4p pd=2u as=0.3p ps=1u w=2.5u l=0.5u\n"
        "X1 s g d s sg13_lv_pmos ad=0.3p pd=1u as=0.4p ps=2u w=2.5u l=0.5u\n"
        "X2 d g s s sg13_lv_pmos ad=0.4p pd=2u as=0.3p ps=1u w=2.5u l=0.5u\n"
        ".ends cell\n"
    )
    devices = [line for line in lines if line.startswith("X")]
    assert devices == ["X0 d g s s sg13_lv_pmos ad=0.4p pd=2u as=0.3p ps=1u w=2.5u l=0.5u m=3"]


def test_unequal_devices_stay_apart_in_both_orders():
    edge = "X1 d g s s sg13_lv_nmos ad=0.8p pd=4u as=0.3p ps=1u w=2.5u l=2u"
    inner = "X0 d g s s sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=1u w=2.5u l=2u"
    for first, second in ((inner, edge), (edge, inner)):
        lines = reduced(f".subckt cell d g s\n{first}\n{second}\n.ends cell\n")
        assert [line for line in lines if line.startswith("X")] == [first, second]


def test_other_nets_or_sizes_do_not_merge():
    lines = reduced(
        ".subckt cell a b c\n"
        "X0 a b c c sg13_lv_nmos w=1u l=1u\n"
        "X1 a b a c sg13_lv_nmos w=1u l=1u\n"
        "X2 a b c c sg13_lv_nmos w=2u l=1u\n"
        "X3 a c vss rppd l=10u w=0.5u\n"
        "X4 a c vss rppd l=10u w=0.5u\n"
        ".ends cell\n"
    )
    assert "X3 a c vss rppd l=10u w=0.5u m=2" in lines
    assert sum(line.startswith("X") for line in lines) == 4


def test_floating_bodies_go_with_their_capacitors():
    lines = reduced(
        ".subckt cell a b\n"
        "X0 a b vss rppd l=10u w=0.5u\n"
        "Cw0 a net_body 1.2e-16\n"
        "Cw1 a b 2e-16\n"
        "Rfloat0 net_body 0 1e15\n"
        ".ends cell\n"
    )
    assert lines == [".subckt cell a b", "X0 a b vss rppd l=10u w=0.5u", "Cw1 a b 2e-16", ".ends cell"]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        reduced(".subckt cell a b\nX0 a b a b sg13_lv_nmos w= l=1u\n.ends cell\n")


def test_garbled_rfloat_fails():
    with pytest.raises(ValueError):
        reduced(".subckt cell a\nRfloat0 net_body a 1e15\n.ends cell\n")


def test_known_extraction(tmp_path):
    output = tmp_path / "reduced.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(CASES / "extracted_mirror.spice"), "-o", str(output)],
                   check=True)
    text = output.read_text()
    assert "m=4" in text and "Rfloat" not in text
    assert text.count("\nX") == 3


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "-o",
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0


def test_input_without_subcircuit_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text("* not a netlist\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(tmp_path / "out.spice")],
                            capture_output=True)
    assert result.returncode != 0


def kit_resistance(length, width):
    return 260.0 * length / (width + 0.006e-6) + 2 * 35e-6 / width


def test_series_segments_become_three_sections_of_the_same_value():
    lines = reduced(
        ".subckt cell a b\n"
        "X0 a n1 vss rppd l=10u w=0.5u\n"
        "X1 n2 n1 vss rppd l=10u w=0.5u\n"
        "X2 n2 n3 vss rppd l=10u w=0.5u\n"
        "X3 n3 n4 vss rppd l=10u w=0.5u\n"
        "X4 n5 n4 vss rppd l=10u w=0.5u\n"
        "X5 n5 b vss rppd l=10u w=0.5u\n"
        "Cw0 n1 vss 3e-16\n"
        "Cw1 n2 a 6e-16\n"
        ".ends cell\n"
    )
    resistors = [line.split() for line in lines if " rppd " in line]
    assert [fields[1:3] for fields in resistors] == [["a", "n2"], ["n2", "n4"], ["n4", "b"]]
    lengths = [reduce_extracted.value(fields[5].split("=")[1]) for fields in resistors]
    total = sum(kit_resistance(length, 0.5e-6) for length in lengths)
    assert total == pytest.approx(6 * kit_resistance(10e-6, 0.5e-6), rel=1e-5)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert caps == pytest.approx({("a", "vss"): 1.5e-16, ("n2", "vss"): 1.5e-16, ("n2", "a"): 6e-16})


def test_a_tapped_node_ends_the_chain():
    lines = reduced(
        ".subckt cell a b\n"
        "X0 a n1 vss rppd l=10u w=0.5u\n"
        "X1 n1 b vss rppd l=10u w=0.5u\n"
        "X2 n1 a vss vss sg13_lv_nmos w=1u l=1u\n"
        ".ends cell\n"
    )
    assert sum(" rppd " in line for line in lines) == 2


def test_unequal_widths_stay_apart():
    lines = reduced(
        ".subckt cell a b\n"
        "X0 a n1 vss rppd l=10u w=0.5u\n"
        "X1 n1 b vss rppd l=10u w=1u\n"
        ".ends cell\n"
    )
    assert sum(" rppd " in line for line in lines) == 2


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        reduced(".subckt cell a b\nCw0 a b 1e-16x\n.ends cell\n")
