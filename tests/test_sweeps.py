import pytest

import block_sweeps
from spice_log import SimulationError, check_run, read_measures

LOG = """\
  Measurements for Transient Analysis

pulse               =  2.631428e-10 targ=  1.198422e-09 trig=  9.352797e-10
Error: measure  reach  when(WHEN) : out of interval
 .meas tran reach trig v(xwd.pdl) val=0.54 rise=1 targ v(bl) val=0.108 fall=1 failed!
vbl                 =  1.177218e-01
vblb                =  9.725403e-02
i_cell = 1.54990E-05
"""


# Measures
def test_known_values():
    values = read_measures(LOG, ["pulse", "vbl", "vblb", "i_cell"], "reset")
    assert values == {"pulse": 2.631428e-10, "vbl": 1.177218e-01, "vblb": 9.725403e-02, "i_cell": 1.5499e-05}


def test_failed_optional_measure_is_none():
    assert read_measures(LOG, ["reach"], "reset", optional=("reach",)) == {"reach": None}


def test_failed_measure_fails():
    with pytest.raises(SimulationError, match="reach is missing"):
        read_measures(LOG, ["reach"], "reset")


def test_missing_measure_fails_even_if_optional():
    # an optional measure must have been reported as failed, not simply left out
    with pytest.raises(SimulationError, match="skew is missing"):
        read_measures(LOG, ["skew"], "reset", optional=("skew",))


def test_name_is_not_a_prefix():
    with pytest.raises(SimulationError, match="vb is missing"):
        read_measures(LOG, ["vb"], "reset")


@pytest.mark.parametrize("text", ["1.2.3e-9", "failed", "nan", "-inf", "12abc"])
def test_garbled_value_fails(text):
    with pytest.raises(SimulationError, match="not a number"):
        read_measures(f"flip = {text}\n", ["flip"], "write")


# Run errors
def test_error_line_fails_the_run():
    with pytest.raises(SimulationError, match="ngspice failed on write"):
        check_run(0, "Error: unknown subckt: xwd.xmpdl\n", "write")


def test_exit_status_fails_the_run():
    with pytest.raises(SimulationError):
        check_run(1, "", "write")


def test_failed_measure_leaves_the_run():
    check_run(0, LOG, "reset")


# Netlist edits
def test_access_size_of_the_bitcell():
    assert block_sweeps.device_size((block_sweeps.CIRCUITS / "bitcell.sp").read_text(), "XMAL") == (0.15, 0.7)


def test_missing_device_fails():
    with pytest.raises(SimulationError, match="XMAL"):
        block_sweeps.device_size("XMAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.7u ng=1\n", "XMAL")


def test_garbled_size_fails():
    with pytest.raises(SimulationError, match="not a number"):
        block_sweeps.device_size("XMAL BL WL Q VSS sg13_lv_nmos w=0.1.5u l=0.7u ng=1\n", "XMAL")


def test_pull_down_variant(tmp_path):
    text = block_sweeps.driver_variant(tmp_path, 2.5).read_text()
    for device, bitline, gate in (("XMPDL", "BL", "PDL"), ("XMPDR", "BLB", "PDR")):
        assert f"{device} {bitline} {gate} VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 " in text
    assert text.count("w=2.5u") == 2


def test_pull_down_variant_needs_both_devices(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    original = (block_sweeps.CIRCUITS / "write_driver.sp").read_text()
    (circuits / "write_driver.sp").write_text(original.replace("XMPDR", "XMPDX"))
    monkeypatch.setattr(block_sweeps, "CIRCUITS", circuits)
    with pytest.raises(SimulationError, match="XMPDL and XMPDR"):
        block_sweeps.driver_variant(tmp_path, 3)


def test_bitcell_storage_wire(tmp_path, monkeypatch):
    monkeypatch.setattr(block_sweeps, "BITCELL", tmp_path / "bitcell.sp")
    block_sweeps.write_bitcell()
    text = (tmp_path / "bitcell.sp").read_text()
    assert "XCQ Q VSS cparasitic c=0.3f\nXCQB QB VSS cparasitic c=0.3f\n.ends bitcell" in text


def test_bitcell_without_end_fails(tmp_path, monkeypatch):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "bitcell.sp").write_text(".subckt bitcell BL BLB WL VDD VSS\n")
    monkeypatch.setattr(block_sweeps, "CIRCUITS", circuits)
    monkeypatch.setattr(block_sweeps, "BITCELL", tmp_path / "bitcell.sp")
    with pytest.raises(SimulationError, match="end of the bitcell"):
        block_sweeps.write_bitcell()
