from pathlib import Path

import pytest

import read_mismatch_table as records
from spice_log import SimulationError


def write_run(folder, bench, sample, values):
    run = folder / "spec" / bench / f"ss_1v08_m40C_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{name:<20}=  {value:.5e}\n" for name, value in values.items()))


def read_values(dv, balance=1.0, drop=30.0, reset=-12.5):
    return {"dv_latch_mv": dv, "dv_balance_mv": balance, "iso_drop_mv": drop, "bl_reset_mv": reset}


def trip_values(after0, after1):
    return {"trip_after0_mv": after0, "trip_after1_mv": after1, "trip_mv": (after0 + after1) / 2}


def test_pairs_each_sample_with_its_own_trip(tmp_path):
    write_run(tmp_path, "read", 2, read_values(131.5, reset=4.75))
    write_run(tmp_path, "read", 1, read_values(118.25))
    write_run(tmp_path, "testmode", 1, trip_values(-6.0, -2.0))
    write_run(tmp_path, "testmode", 2, trip_values(4.0, 4.0))
    lines = records.table(tmp_path).splitlines()
    assert lines[2] == "| 1 | 118.25 | 1.00 | 30.00 | -12.50 | -6.00 | -2.00 | -4.00 |"
    assert lines[3] == "| 2 | 131.50 | 1.00 | 30.00 | 4.75 | 4.00 | 4.00 | 4.00 |"


def test_unpaired_sample_fails(tmp_path):
    write_run(tmp_path, "read", 1, read_values(120.0))
    write_run(tmp_path, "read", 2, read_values(121.0))
    write_run(tmp_path, "testmode", 1, trip_values(0.0, 0.0))
    with pytest.raises(SimulationError, match="differ"):
        records.table(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "read", 1, {"dv_latch_mv": 120.0, "dv_balance_mv": 1.0, "iso_drop_mv": 30.0})
    write_run(tmp_path, "testmode", 1, trip_values(0.0, 0.0))
    with pytest.raises(SimulationError, match="bl_reset_mv"):
        records.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "read", 1, read_values(120.0))
    run = tmp_path / "spec" / "testmode" / "ss_1v08_m40C_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trip_after0_mv = nan\ntrip_after1_mv = 1\ntrip_mv = 1\n")
    with pytest.raises(SimulationError, match="not a number"):
        records.table(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(SimulationError, match="no read samples"):
        records.table(tmp_path)


def test_command_exits_non_zero_on_error(tmp_path, capsys):
    assert records.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
