"""The writers of the documents' tables: known answers, and failures on what they cannot read."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "corners"))
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402
import tables  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_results_table_adds_the_netlist(tmp_path, capsys):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.04 | LSB "
                     "| ff_70c | 0.04 | 0.04 | met on the schematic |\n")
    assert results_table.main([str(table)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith("| schematic |")


def test_results_table_fails_on_an_unknown_row(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| A row that no configuration has | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    assert results_table.main([str(table)]) == 1


def test_results_table_fails_on_no_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("no table here\n")
    assert results_table.main([str(table)]) == 1


def overrange_line(corner, recovery="11.8"):
    codes = ", ".join(f"code_event{i}={c}" for i, c in enumerate([114, 24, 255, 24, 115, 115]))
    return f"overrange {corner}: base_csa=0.44, {codes}, overflow_event2=1, recovery_us={recovery}\n"


def test_overrange_table(tmp_path):
    record = tmp_path / "overrange.md"
    record.write_text("".join(overrange_line(c) for c in tables.CORNERS))
    text = tables.overrange(record)
    assert "     - 255, ovf set" in text
    assert text.count("     - 11.8") == 4


def test_overrange_table_fails_on_a_missing_corner(tmp_path):
    record = tmp_path / "overrange.md"
    record.write_text("".join(overrange_line(c) for c in tables.CORNERS[:3]))
    with pytest.raises(tables.TableError):
        tables.overrange(record)


def test_overrange_table_fails_on_a_missing_figure(tmp_path):
    record = tmp_path / "overrange.md"
    record.write_text("".join(overrange_line(c).replace("recovery_us=11.8", "x=1")
                              for c in tables.CORNERS))
    with pytest.raises(tables.TableError):
        tables.overrange(record)


def test_crossings_table_fails_on_an_unparsed_line(tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text(HEADER + "| Hold capacitor droop over the 6.4 us conversion | at most 0.5 |\n")
    with pytest.raises(tables.TableError):
        tables.crossings(record)


def test_crossings_table_fails_on_a_missing_crossing(tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text(HEADER + "| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.04 | LSB "
                      "| ss_fastrc_0c | 0.04 | 0.04 | met on the schematic |\n")
    with pytest.raises(tables.TableError):
        tables.crossings(record)
