import re
from pathlib import Path

import pytest

from switch_sizer import fit

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PCT = 5.0
ROW = re.compile(r"^plan:figure:gd0_near_vt_(nfet|pfet)_(\w+)\s+([\d.]+) % at L = ([\d.]+) um, over 5 %$")


def fit_rows(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("plan:figure:gd0_near_vt_"):
            continue
        match = ROW.match(line)
        assert match, f"pending row not understood: {line}"
        device, corner, figure, length = match.groups()
        rows[(corner, device)] = (float(figure), float(length))
    return rows


def worst_near(tables):
    worst = {}
    for name, rows in tables.items():
        for device in ("nfet", "pfet"):
            row = max((row for row in rows if row["device"] == device), key=lambda row: row["near_error_pct"])
            worst[(name, device)] = (round(row["near_error_pct"], 1), row["l_um"])
    return worst


def expected_rows(worst):
    return {key: value for key, value in worst.items() if value[0] > LIMIT_PCT}


def test_pending_lists_every_fit_over_limit():
    corners = fit.corners(ROOT / "signoff" / "amux8.limits.toml")
    tables = fit.load_tables(ROOT / "tests" / "cases" / "fit", corners)
    assert fit_rows((ROOT / "signoff" / "pending").read_text()) == expected_rows(worst_near(tables))


def test_just_past_limit_is_listed():
    worst = {("tt_27", "nfet"): (5.1, 0.5), ("tt_27", "pfet"): (5.0, 0.5)}
    assert expected_rows(worst) == {("tt_27", "nfet"): (5.1, 0.5)}


def test_worst_row_is_taken_in_either_order():
    low = {"device": "nfet", "near_error_pct": 3.0, "l_um": 0.5}
    high = {"device": "nfet", "near_error_pct": 9.0, "l_um": 1.0}
    pfet = {"device": "pfet", "near_error_pct": 1.0, "l_um": 0.5}
    for rows in ([low, high, pfet], [high, low, pfet]):
        assert worst_near({"tt_27": rows})[("tt_27", "nfet")] == (9.0, 1.0)


def test_garbled_row_fails():
    with pytest.raises(AssertionError, match="not understood"):
        fit_rows("plan:figure:gd0_near_vt_nfet_tt_27     17.6% at L 0.5")
