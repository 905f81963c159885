import pytest

import synthetic
from amiphase import trim, vpp_table
from amiphase.vpp_table import TableError, codes_for_point, read_run


def _ampm(best, slope=1.0):
    return {code: 2.0 + slope * abs(code - best) for code in range(8)}


def _log(name, lines):
    synthetic.OUT.mkdir(exist_ok=True)
    path = synthetic.OUT / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_each_sensed_code_gets_its_least_ampm():
    table = codes_for_point([(2, _ampm(3)), (4, _ampm(6))])
    assert table[2] == 3
    assert table[4] == 6


def test_codes_no_process_senses_shift_one_tap_per_code():
    table = codes_for_point([(2, _ampm(3)), (5, _ampm(5))])
    assert [table[code] for code in range(8)] == [1, 2, 3, 4, 4, 5, 6, 7]


def test_shift_stays_inside_the_taps():
    table = codes_for_point([(1, _ampm(6))])
    assert table[7] == 7
    assert table[0] == 5


def test_shared_sensed_code_takes_the_least_worst_case_in_either_order():
    # code 4 is worst 4.0 over both, code 2 worst 6.0 and code 6 worst 6.0
    typical, fast = _ampm(2), _ampm(6)
    assert codes_for_point([(3, typical), (3, fast)])[3] == 4
    assert codes_for_point([(3, fast), (3, typical)])[3] == 4


def test_a_log_is_read_by_name():
    lines = ["bias_code = 5", "sensed_code = 2", *[f"ampm_vpp{code}_deg = {9 - code}.5" for code in range(8)]]
    sensed, ampm = read_run(_log("model_good.log", lines))
    assert sensed == 2
    assert ampm[7] == pytest.approx(2.5)
    assert min(ampm, key=ampm.get) == 7


@pytest.mark.parametrize("drop", ["sensed_code", "ampm_vpp5_deg"])
def test_missing_figure_fails(drop):
    lines = ["sensed_code = 2", *[f"ampm_vpp{code}_deg = 1.0" for code in range(8)]]
    with pytest.raises(TableError):
        read_run(_log(f"model_no_{drop}.log", [line for line in lines if not line.startswith(drop)]))


def test_garbled_figure_fails():
    lines = ["sensed_code = two", *[f"ampm_vpp{code}_deg = 1.0" for code in range(8)]]
    with pytest.raises(TableError):
        read_run(_log("model_garbled.log", lines))


def test_missing_log_fails():
    with pytest.raises(TableError):
        read_run(synthetic.OUT / "no_such_model.log")


def test_missing_corner_run_fails(tmp_path):
    with pytest.raises(TableError):
        vpp_table.build(tmp_path)


def test_runs_file_round_trips():
    runs = [("tt_1v2_27", 1.2, 27.0, 3, _ampm(4)), ("ff_1v35_m40", 1.35, -40.0, 1, _ampm(2, 0.5))]
    path = synthetic.OUT / "vpp_runs_round_trip.csv"
    synthetic.OUT.mkdir(exist_ok=True)
    path.write_text(vpp_table.runs_text(runs))
    assert vpp_table.read_runs(path) == runs


@pytest.mark.parametrize("text", ["corner,vdd\n", "", vpp_table.RUNS_HEADER[-1] + "\ntt,1.2,27,two" + ",1.0" * 8 + "\n",
                                  vpp_table.RUNS_HEADER[-1] + "\ntt,1.2,27,2,1.0\n"])
def test_garbled_runs_file_fails(text):
    path = synthetic.OUT / "vpp_runs_garbled.csv"
    synthetic.OUT.mkdir(exist_ok=True)
    path.write_text(text)
    with pytest.raises(TableError):
        vpp_table.read_runs(path)


def test_committed_table_regenerates_from_its_runs():
    assert vpp_table.table_text(vpp_table.read_runs()) == trim.TABLE.read_text()
