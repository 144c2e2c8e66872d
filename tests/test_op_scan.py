import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("op_scan", ROOT / "scripts/op_scan.py")
op_scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_scan)


def log(failed=(), missing=()):
    lines = []
    for code in range(8, 24):
        if code in missing:
            continue
        lines.append(f"op_scan: code {code}")
        lines.append("Note: Starting dynamic gmin stepping")
        if code in failed:
            lines.append("Error: Transient op failed, timestep too small")
        lines.append(f"op_scan: code {code} done")
    return "\n".join(lines) + "\n"


def test_clean_log_loses_nothing():
    assert op_scan.lost_codes(log()) == []


def test_failed_codes_are_named_in_order():
    assert op_scan.lost_codes(log(failed=(9, 21))) == [9, 21]
    assert op_scan.lost_codes(log(failed=(21, 9))) == [9, 21]


def test_missing_code_or_garbled_log_is_refused():
    with pytest.raises(ValueError):
        op_scan.lost_codes(log(missing=(15,)))
    with pytest.raises(ValueError):
        op_scan.lost_codes("ngspice stopped\n")


def test_log_that_stops_inside_an_operating_point_is_refused():
    text = log().replace("op_scan: code 23 done\n", "")
    with pytest.raises(ValueError):
        op_scan.lost_codes(text)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        op_scan.main(tmp_path)
