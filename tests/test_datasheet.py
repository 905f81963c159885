import json
import struct

import matplotlib
import numpy as np
import pytest

from amiphase import datasheet, enable, measure

matplotlib.use("Agg")


# SYNTHETIC FILES

def write_sparam(path):
    frequency = np.linspace(0.1, 10.0, datasheet.SPARAM_ROWS)
    s11 = -3 - 25 * np.exp(-((frequency - 2.44) / 0.8) ** 2)
    s21 = 18 - 3 * np.abs(np.log(frequency / 2.44))
    mu = 1.002 + 0.5 * frequency / 10
    columns = np.column_stack([frequency, s11, s21, mu])
    np.savetxt(path, columns, fmt="%.6g", delimiter=",", header=",".join(datasheet.SPARAM_COLUMNS), comments="")
    return path


def write_model(path, columns=datasheet.MODEL_COLUMNS):
    pavs = datasheet.MODEL_DRIVE_DBM
    pout = pavs + 18.5 - 10 * np.log10(1 + 10 ** ((pavs + 10) / 10))
    phase = -155 + 0.2 * np.maximum(pout, 0)
    values = {
        "pavs_dbm": pavs, "pout_dbm": pout, "gain_db": pout - pavs, "phase_deg": phase,
        "pae_pct": 40 * 10 ** ((pout - 11) / 20), "pdc_mw": 10 + 2 * 10 ** (pout / 20),
        "phase_untrimmed_deg": 1.5 * phase + 77.5, "phase_uncompensated_deg": 3 * phase + 310,
    }
    table = np.column_stack([values[name] for name in columns])
    # CRLF row ends, as csv.writer leaves them
    np.savetxt(path, table, fmt="%.6g", delimiter=",", header=",".join(columns), comments="", newline="\r\n")
    return path


def write_enable(path, stop_us=enable.STOP * 1e6):
    time = np.linspace(0, stop_us, 2201)
    low = (time > enable.EN_FALL * 1e6) & (time < enable.EN_RISE * 1e6)
    current = np.where(low, 1e-4, 8.0)
    np.savetxt(path, np.column_stack([time, current]), fmt="%.10g", delimiter=",",
               header=",".join(datasheet.ENABLE_COLUMNS), comments="")
    return path


def levels():
    return [
        measure.Level(pavs_dbm=drive, pin_dbm=drive, pout_dbm=drive + 18, gain_db=18 - 0.1 * index,
                      pdc_mw=10 + index, pae_pct=5 * index, phase_deg=-155 + index)
        for index, drive in enumerate([-40, -16, -13, -10, -7, -4])
    ]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# BAD FILES

def test_garbled_sparam_raises(tmp_path):
    path = write_sparam(tmp_path / "sparam_sweep.csv")
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace(",", ",-2.5e", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 401"):
        datasheet.read_sparam(path)


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_sparam_raises(tmp_path, keep):
    path = write_sparam(tmp_path / "sparam_sweep.csv")
    text = path.read_text()
    path.write_text(text[: int(len(text) * keep)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sparam(path)


def test_sparam_with_rows_cut_raises(tmp_path):
    path = write_sparam(tmp_path / "sparam_sweep.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="981 rows"):
        datasheet.read_sparam(path)


def test_model_without_a_column_raises(tmp_path):
    columns = [name for name in datasheet.MODEL_COLUMNS if name != "phase_uncompensated_deg"]
    path = write_model(tmp_path / "model_sweep.csv", columns)
    with pytest.raises(datasheet.DatasheetError, match="phase_uncompensated_deg"):
        datasheet.read_model(path)


def test_missing_op1db_raises(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("gain_db = 18.5\n")
    with pytest.raises(datasheet.DatasheetError, match="op1db_dbm"):
        datasheet.read_op1db(path)


def test_short_enable_record_raises(tmp_path):
    path = write_enable(tmp_path / "enable_current.csv", stop_us=enable.EN_RISE * 1e6)
    with pytest.raises(datasheet.DatasheetError, match="record runs"):
        datasheet.read_enable(path)


def test_enable_record_with_a_repeated_time_raises(tmp_path):
    path = write_enable(tmp_path / "enable_current.csv")
    lines = path.read_text().splitlines()
    lines[101] = lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="does not rise"):
        datasheet.read_enable(path)


# GOOD FILES

def test_good_pair_makes_plots(tmp_path):
    model = datasheet.read_model(write_model(tmp_path / "model_sweep.csv"))
    sweep = datasheet.read_sparam(write_sparam(tmp_path / "sparam_sweep.csv"))
    into = tmp_path / "plots"
    into.mkdir()

    paths = [
        datasheet.plot_ampm(model, levels(), into / "ampm.png", "sign-off run of commit 0000000"),
        datasheet.plot_s11_mu({"tt": sweep}, into / "s11_mu.png", "sign-off run of commit 0000000"),
        datasheet.plot_enable({"tt": datasheet.read_enable(write_enable(tmp_path / "enable_current.csv"))},
                              into / "enable.png", "sign-off run of commit 0000000"),
    ]
    for path in paths:
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < datasheet.LARGEST_BYTES


# FIGURES NOT MET

def write_report(path, items):
    checks = {}
    for (check, name), (status, text) in items.items():
        checks.setdefault(check, {"status": "fail", "items": []})["items"].append(
            {"name": name, "status": status, "text": text})
    path.write_text(json.dumps({"verdict": "OPEN", "checks": checks}))
    return path


def test_every_pending_row_is_listed_with_the_run_text(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\namiphase:spec:op1db   out of reach: 3.3 dBm\n"
                       "psat_stretch   stretch row psat: 7.9 dBm\n"
                       "amiphase:faults:cap_decimal   not caught\n"
                       "pa_core:lvs   another configuration\n")
    report = write_report(tmp_path / "report.json", {
        ("spec", "op1db"): ("fail", "3.33 dBm (at least 7) at ss_hot"),
        ("faults", "cap_decimal"): ("fail", "not caught; see /home/ci/clone/build/signoff/x/command.log"),
        ("spec", "gain"): ("pass", "18 dB"),
    })
    table = datasheet.not_met_table(datasheet.pending_rows(pending), datasheet.report_items(report))
    lines = table.splitlines()
    assert len(lines) == 2 + 3
    assert "fail: 3.33 dBm (at least 7) at ss_hot" in lines[2] and "out of reach: 3.3 dBm" in lines[2]
    assert lines[3].startswith("| psat_stretch | project row")
    assert "cap_decimal" in lines[4] and "see build/signoff/x/command.log" in lines[4] and "/home" not in table
    assert "gain" not in table


def test_pending_row_missing_from_the_report_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("amiphase:spec:op1db   out of reach\n")
    report = write_report(tmp_path / "report.json", {("spec", "gain"): ("pass", "18 dB")})
    with pytest.raises(datasheet.DatasheetError, match="op1db"):
        datasheet.not_met_table(datasheet.pending_rows(pending), datasheet.report_items(report))


@pytest.mark.parametrize("text", ["", "{}", "not json", '{"checks": {"spec": {"items": [{"name": "x"}]}}}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.report_items(path)


def test_missing_report_and_pending_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.report_items(tmp_path / "report.json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_rows(tmp_path / "pending")


def test_not_met_section_replaces_only_between_its_markers():
    text = f"# Sheet\n\n{datasheet.NOT_MET_BEGIN}\nold\n{datasheet.NOT_MET_END}\n\n## Curves\n"
    made = datasheet.with_not_met(text, "| new |\n")
    assert made == f"# Sheet\n\n{datasheet.NOT_MET_BEGIN}\n| new |\n{datasheet.NOT_MET_END}\n\n## Curves\n"
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.with_not_met("# Sheet\n", "| new |\n")
