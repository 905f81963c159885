import pytest

import synthetic
from amiphase import trim
from amiphase.trim import TrimError

HEADER = "sensed_code,code_at_m40,code_at_27,code_at_85\n"


def _table(name, rows):
    synthetic.OUT.mkdir(exist_ok=True)
    path = synthetic.OUT / name
    path.write_text("# test table\n" + HEADER + "".join(rows))
    return path


def test_committed_table_covers_every_code_and_temperature():
    table = trim.read_table()
    assert sorted(table) == list(trim.VPP_CODES)
    for code, column in table.items():
        assert sorted(column) == [-40.0, 27.0, 85.0]
        # colder parts need V_PP no lower, hotter parts no higher
        assert column[-40.0] >= column[27.0] >= column[85.0]


def test_code_for_nearest_temperature():
    path = _table("table_ok.txt", [f"{code},{min(code + 1, 7)},{code},{max(code - 1, 0)}\n" for code in range(8)])
    table = trim.read_table(path)
    assert trim.applied_code(table, 3, 27.0) == 3
    assert trim.applied_code(table, 3, -40.0) == 4
    assert trim.applied_code(table, 3, 85.0) == 2
    # 60 C lies nearer 85 than 27; 0 C nearer 27 than -40
    assert trim.applied_code(table, 3, 60.0) == 2
    assert trim.applied_code(table, 3, 0.0) == 3


def test_missing_table_fails():
    with pytest.raises(TrimError, match="missing"):
        trim.read_table(synthetic.OUT / "absent_table.csv")


def test_garbled_table_fails():
    path = _table("table_garbled.txt", [f"{code},1,x,1\n" for code in range(8)])
    with pytest.raises(TrimError):
        trim.read_table(path)


def test_table_missing_a_code_fails():
    path = _table("table_short.txt", [f"{code},1,1,1\n" for code in range(7)])
    with pytest.raises(TrimError, match="do not cover"):
        trim.read_table(path)


def test_code_out_of_range_fails():
    path = _table("table_range.txt", [f"{code},8,1,1\n" for code in range(8)])
    with pytest.raises(TrimError, match="out of range"):
        trim.read_table(path)
