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
