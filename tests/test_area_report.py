import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_areas_through_two_levels():
    circuits = area_report.parse([CASES / "area_blocks.sp"])
    area = area_report.totals(circuits, "outer")
    assert area["gate"] == pytest.approx(2.0)
    assert area["resistor"] == pytest.approx(5.0)
    assert area["mim"] == pytest.approx(200.0)


def test_device_without_length_fails():
    with pytest.raises(area_report.AreaError, match="without w and l"):
        area_report.parse([CASES / "area_no_length.sp"])


def test_call_to_a_missing_subcircuit_fails():
    circuits = area_report.parse([CASES / "area_blocks.sp"])
    with pytest.raises(area_report.AreaError, match="missing_block"):
        area_report.totals(circuits, "dangling")


def test_garbled_size_fails():
    with pytest.raises(area_report.AreaError, match="cannot read"):
        area_report.microns("2x", "case")
