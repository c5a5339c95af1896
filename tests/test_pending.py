import pytest

from hibit import pending

GOOD = """# rows the sign-off command judges
miller_opamp:spec:settling   the integrator bench is not built yet

hibit:bench:step   closed-loop small-step bench not built yet
"""


def test_committed_list_reads():
    rows = pending.read()
    assert rows and all(reason for reason in rows.values())
    assert all(key.startswith(("miller_opamp:", "hibit:")) for key in rows)


def test_good_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(GOOD)
    assert pending.read(path) == {
        "miller_opamp:spec:settling": "the integrator bench is not built yet",
        "hibit:bench:step": "closed-loop small-step bench not built yet",
    }


@pytest.mark.parametrize("row, message", [
    ("miller_opamp spec settling the bench is not built", "is not NAME:CHECK"),
    ("hibit:bench:step:extra   four parts", "is not NAME:CHECK"),
    ("hibit:bench   ", "gives no reason"),
    ("hibit:bench:step", "gives no reason"),
    ("hibit::step   an empty check", "is not NAME:CHECK"),
    ("hibit:bench:integrator/settle   a slash", "is not NAME:CHECK"),
])
def test_garbled_row_fails(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(GOOD + row + "\n")
    with pytest.raises(pending.PendingError, match=message):
        pending.read(path)


def test_twice_listed_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(GOOD + "hibit:bench:step   again\n")
    with pytest.raises(pending.PendingError, match="listed twice"):
        pending.read(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.read(tmp_path / "pending")


MET = """# rows that have passed
miller_opamp:spec:dc_gain   820213b 2026-12-23 clean-clone .ci/run
miller_opamp:faults:tail_halved   820213b 2026-12-23 clean-clone .ci/run
"""


def test_no_met_row_stands_on_the_pending_list():
    back = pending.met_but_pending(pending.read_met(), pending.read())
    assert not back, f"rows once met stand on signoff/pending again: {', '.join(back)}"


def test_met_rows_read(tmp_path):
    path = tmp_path / "met"
    path.write_text(MET)
    assert pending.read_met(path)["miller_opamp:spec:dc_gain"] == ("820213b", "2026-12-23", "clean-clone .ci/run")


@pytest.mark.parametrize("row, message", [
    ("miller_opamp spec gbw 820213b 2026-12-23 run", "is not NAME:CHECK"),
    ("miller_opamp:spec:*   820213b 2026-12-23 run", "is not NAME:CHECK"),
    ("miller_opamp:spec:gbw   2026-12-23 run", "does not give the commit"),
    ("miller_opamp:spec:gbw   820213b run", "does not give the commit"),
    ("miller_opamp:spec:gbw   820213b 2026-12-23", "does not give the commit"),
    ("miller_opamp:spec:dc_gain   820213b 2026-12-23 again", "listed twice"),
])
def test_garbled_met_row_fails(tmp_path, row, message):
    path = tmp_path / "met"
    path.write_text(MET + row + "\n")
    with pytest.raises(pending.PendingError, match=message):
        pending.read_met(path)


def test_empty_or_missing_met_list_fails(tmp_path):
    path = tmp_path / "met"
    path.write_text("# nothing yet\n")
    with pytest.raises(pending.PendingError, match="no rows"):
        pending.read_met(path)
    with pytest.raises(pending.PendingError, match="no list of met rows"):
        pending.read_met(tmp_path / "absent")


def test_row_on_both_lists_is_found(tmp_path):
    met = pending.read_met(_written(tmp_path / "met", MET))
    rows = pending.read(_written(tmp_path / "pending", GOOD + "miller_opamp:faults:tail_*   a pattern\n"
                                                            "miller_opamp:spec:dc_gain   back again\n"))
    assert pending.met_but_pending(met, rows) == ["miller_opamp:spec:dc_gain", "miller_opamp:faults:tail_halved"]
    clean = pending.read(_written(tmp_path / "clean", GOOD))
    assert pending.met_but_pending(met, clean) == []


def _written(path, text):
    path.write_text(text)
    return path
