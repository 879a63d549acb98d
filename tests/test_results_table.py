import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "datasensecolumn.toml"


def test_rows_get_their_netlist():
    rows = results_table.with_sources(results_table.read_table(CASES / "results_table.md"),
                                      results_table.row_names(CONFIG))
    by_name = {row["Name"]: row for row in rows}
    assert by_name["sense_margin"]["Source"] == "extracted core"
    assert by_name["sense_margin"]["Worst"] == "117.78"
    assert by_name["access"]["Status"] == "met"
    assert by_name["access_stretch"]["Status"] == "missed (stretch)"


def test_unknown_row_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                     "| A row nobody wrote | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    with pytest.raises(results_table.TableError, match="no source"):
        results_table.with_sources(results_table.read_table(table), results_table.row_names(CONFIG))


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| only | two |\n")
    with pytest.raises(results_table.TableError, match="header"):
        results_table.read_table(table)
    table.write_text("no table here\n")
    with pytest.raises(results_table.TableError, match="no table rows"):
        results_table.read_table(table)


def test_list_table_has_every_row():
    rows = results_table.with_sources(results_table.read_table(CASES / "results_table.md"),
                                      results_table.row_names(CONFIG))
    text = results_table.list_table(rows)
    assert text.count("   * - ") == len(rows) + 1
    assert "     - extracted core" in text
