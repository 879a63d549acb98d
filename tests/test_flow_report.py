import json

import pytest

from flow_report import ReportError, drawn_changes, figures, main, read_cells

SYNTH = """clock_buffer sg13g2_buf_2 A=CLK X=clock VDD=VDD VSS=VSS
line_b.stage\\[0\\].sd3.delay sg13g2_dlygate4sd3_1 A=clock X=line_b.out VDD=VDD VSS=VSS
set_gate sg13g2_nor2_1 A=OUTB B=data_n Y=data VDD=VDD VSS=VSS
test$_DFF_P_ sg13g2_dfrbpq_1 CLK=clock D=TM Q=test RESET_B=net6 VDD=VDD VSS=VSS
"""

# the register gained a hold buffer, which the flow may do
FINAL = SYNTH.replace("D=TM", "D=net9") + "hold9 sg13g2_dlygate4sd3_1 A=TM X=net9 VDD=VDD VSS=VSS\n"


@pytest.fixture
def folder(tmp_path):
    logs = tmp_path / "logs_final"
    logs.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 1, "finish__timing__drv__setup_violation_count": 0,
        "finish__timing__drv__hold_violation_count": 0,
        "finish__design__instance__area__stdcell": 838.25}))
    (tmp_path / "timing_slow.txt").write_text(
        "corner slow\nsetup_slack_ns 0.286\nhold_slack_ns 0.145\nunconstrained_endpoints 0\n")
    (tmp_path / "timing_fast.txt").write_text(
        "corner fast\nsetup_slack_ns 3.010\nhold_slack_ns 0.064\nunconstrained_endpoints 0\n")
    (tmp_path / "synth.cells").write_text(SYNTH)
    (tmp_path / "final.cells").write_text(FINAL)
    return tmp_path


def test_known_answer(folder, capsys):
    values, notes = figures(folder)
    assert values == {"setup_slack_ns": 0.286, "hold_slack_ns": 0.064, "violations": 3,
                      "cell_area_um2": 838.25}
    assert len(notes) == 2
    assert main(["flow_report.py", str(folder)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.286" in out and "hold_slack_ns = 0.064" in out
    assert "violations = 3" in out


@pytest.mark.parametrize("victim", ["timing_fast.txt", "final.cells", "logs_final/5_2_route.json"])
def test_missing_report_fails(folder, victim):
    (folder / victim).unlink()
    assert main(["flow_report.py", str(folder)]) == 1


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_ns 0.286\nunconstrained_endpoints 0\n",
    "corner slow\nsetup_slack_ns n/a\nhold_slack_ns 0.1\nunconstrained_endpoints 0\n",
    "corner slow\nsetup_slack_ns 0.3\nhold_slack_ns 0.1\nunconstrained_endpoints 2\n",
])
def test_garbled_timing_fails(folder, text):
    (folder / "timing_slow.txt").write_text(text)
    with pytest.raises(ReportError):
        figures(folder)


def test_garbled_metrics_fail(folder):
    (folder / "logs_final" / "6_report.json").write_text('{"finish__timing__drv__max_slew": ')
    with pytest.raises(ReportError):
        figures(folder)
    (folder / "logs_final" / "6_report.json").write_text('{"finish__timing__drv__max_slew": "none"}')
    with pytest.raises(ReportError):
        figures(folder)


def test_changed_drawn_cells_count(tmp_path):
    synthesised = read_cells_text(tmp_path, SYNTH)
    resized = read_cells_text(tmp_path, FINAL.replace("set_gate sg13g2_nor2_1", "set_gate sg13g2_nor2_2"))
    buffered = read_cells_text(tmp_path, FINAL.replace("A=clock X=line_b.out", "A=net12 X=line_b.out"))
    unpowered = read_cells_text(tmp_path, FINAL.replace("Y=data VDD=VDD", "Y=data VDD=-"))
    removed = read_cells_text(tmp_path, "\n".join(FINAL.splitlines()[1:]))
    assert drawn_changes(synthesised, read_cells_text(tmp_path, FINAL)) == []
    for final in (resized, buffered, unpowered, removed):
        assert len(drawn_changes(synthesised, final)) == 1


def test_garbled_cell_list_fails(tmp_path):
    with pytest.raises(ReportError):
        read_cells_text(tmp_path, "set_gate sg13g2_nor2_1 A OUTB\n")
    with pytest.raises(ReportError):
        read_cells_text(tmp_path, "")


def read_cells_text(folder, text):
    path = folder / "cells"
    path.write_text(text)
    return read_cells(path)
