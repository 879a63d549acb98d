import pytest

import logic_bench
from logic_bench import BenchError, check_log, read_count

LOG = "FAIL access 7 (read, address 3, at 80.00 ns): SAE moved 0 up\nchecked 289 accesses\nfailures = 12\n"


def test_count():
    assert read_count(LOG, "failures") == 12
    assert read_count("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("log", [
    "checked 289 accesses\n",
    "failures = twelve\n",
    "failures = -1\n",
    "failures = 3.5\n",
    "failures = 1\nfailures = 1\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(BenchError):
        read_count(log, "failures")


@pytest.mark.parametrize("line", [
    "SDF ERROR: tests/logic/dlygate4sd3_typ.sdf:14: Unable to match ModPath A -> X",
    "SDF WARNING: sorry: Wildcard cell instance specification (*) currently not supported.",
    "VVP error: out of memory",
])
def test_simulation_trouble_fails(line):
    with pytest.raises(BenchError):
        check_log(f"checked 1 accesses\n{line}\nfailures = 0\n")


def test_clean_log_passes():
    check_log(LOG)


def test_no_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
