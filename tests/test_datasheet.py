import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    {"name": "f0", "figure": "ac.f0_khz", "about": "centre frequency"},
    {"name": "thd", "figure": "tran.thd_pct", "about": "distortion", "stretch": True},
]


def write(path, text):
    path.write_text(text)
    return path


def test_table_joins_rows_in_order(tmp_path):
    table = write(tmp_path / "table.md", HEADER
                  + "| centre frequency | at least 0.7 | 0.81 | kHz | slow | 0.81 | 0.91 | met on the schematic |\n"
                  + "| distortion | at most 1 | 2.4 | % | slow_cold | 0.26 | 2.4 | missed on the schematic (stretch) |\n")
    entries = datasheet.join_rows(ROWS, datasheet.read_table(table))
    assert [entry["name"] for entry in entries] == ["f0", "thd"]
    assert entries[0]["worst"] == "0.81" and entries[0]["where"] == "slow"
    assert entries[1]["bench"] == "tran" and entries[1]["stretch"]
    assert datasheet.figure_text(entries[0]) == "0.81 kHz (0.81 to 0.91)"


def test_rows_out_of_order_fail(tmp_path):
    table = write(tmp_path / "table.md", HEADER
                  + "| distortion | at most 1 | 2.4 | % | slow_cold | 0.26 | 2.4 | missed |\n"
                  + "| centre frequency | at least 0.7 | 0.81 | kHz | slow | 0.81 | 0.91 | met |\n")
    with pytest.raises(datasheet.InputError):
        datasheet.join_rows(ROWS, datasheet.read_table(table))


def test_row_missing_from_table_fails(tmp_path):
    table = write(tmp_path / "table.md", HEADER
                  + "| centre frequency | at least 0.7 | 0.81 | kHz | slow | 0.81 | 0.91 | met |\n")
    with pytest.raises(datasheet.InputError):
        datasheet.join_rows(ROWS, datasheet.read_table(table))


@pytest.mark.parametrize("text", ["", "| Row | Worst |\n|---|---|\n| a | 1 |\n",
                                  HEADER + "| centre frequency | 0.81 | kHz |\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(datasheet.InputError):
        datasheet.read_table(write(tmp_path / "table.md", text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.InputError):
        datasheet.read_columns(tmp_path / "ac_response.txt", 2)


def test_short_record_line_fails(tmp_path):
    record = write(tmp_path / "ac_response.txt", " 2.0e+02  4.77e+00\n 2.1e+02\n")
    with pytest.raises(datasheet.InputError):
        datasheet.read_columns(record, 2)


def tran_log(corner_folder, thd25, thd40):
    corner_folder.mkdir(parents=True)
    write(corner_folder / "post.log", f"pin_peak_mv = 24.9994\nout_peak_mv = 253.7\ngain_db = 20.13\n"
          f"thd_pct = {thd25}\npin40_peak_mv = 39.9993\nthd40_pct = {thd40}\n")


def test_tran_thd_points(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        tran_log(tmp_path / "tran" / corner, 0.1 + index, 0.2 + index)
    record = datasheet.read_tran_thd(tmp_path)
    assert record["tt"] == [(24.9994, 0.1), (39.9993, 0.2)]
    assert record["slow_cold"] == [(24.9994, 3.1), (39.9993, 3.2)]


def test_tran_thd_without_a_corner_fails(tmp_path):
    for corner in datasheet.CORNERS[:-1]:
        tran_log(tmp_path / "tran" / corner, 0.1, 0.2)
    with pytest.raises(datasheet.InputError):
        datasheet.read_tran_thd(tmp_path)


def test_tran_thd_without_the_40mv_figure_fails(tmp_path):
    for corner in datasheet.CORNERS:
        tran_log(tmp_path / "tran" / corner, 0.1, 0.2)
    log = tmp_path / "tran" / "fast" / "post.log"
    log.write_text(log.read_text().replace("thd40_pct = 0.2\n", ""))
    with pytest.raises(datasheet.InputError):
        datasheet.read_tran_thd(tmp_path)


def test_model_curve_needs_its_columns(tmp_path):
    good = write(tmp_path / "good.csv", "amplitude_mv_peak,gain_db,thd_pct\n10,20.1,0.02\n50,20.0,0.9\n")
    assert datasheet.read_model_thd(good) == [(10.0, 0.02), (50.0, 0.9)]
    with pytest.raises(datasheet.InputError):
        datasheet.read_model_thd(write(tmp_path / "bad.csv", "amplitude,thd\n10,0.02\n"))


def test_row_without_a_worst_reads_each_corner(tmp_path):
    (tmp_path / "settle" / "tt").mkdir(parents=True)
    (tmp_path / "settle" / "fast").mkdir(parents=True)
    write(tmp_path / "settle" / "tt" / "post.log", "out_op_v = 0.77\nsettle_s = 0.0600\n")
    write(tmp_path / "settle" / "fast" / "post.log", "out_op_v = 0.80\n")
    entry = {"worst": "", "unit": "s", "bench": "settle", "figure": "settle.settle_s"}
    assert datasheet.figure_text(entry, tmp_path) == "0.06 s at tt; no figure at slow, fast, slow_cold"
    write(tmp_path / "settle" / "fast" / "post.log", "settle_s = 0.45\n")
    assert datasheet.figure_text(entry, tmp_path) == "0.06 s at tt, 0.45 s at fast; no figure at slow, slow_cold"


def code_rows(skip=None, swap=False):
    lines = ["# generated by make codes", "", "corner code f0 ratio Q gain tail1 tail2 tail3"]
    for corner in ("tt", "slow", "fast", "slow_cold"):
        for code in range(8):
            if (corner, code) == skip:
                continue
            f0 = 0.25 * (code + 1) * (1.1 if corner == "fast" else 1.0)
            ratio = 1.0 + 0.01 * code
            q = 1.40 + (0.05 if corner == "slow" else 0.0)
            gain = 20.1 - (0.1 if corner == "slow_cold" else 0.0)
            lines.append(f"{corner} {code} {f0:.4f} {ratio:.3f} {q:.3f} {gain:.3f} 0.3 0.28 0.28")
    lines.append("Rows that miss the aim: none.")
    return "\n".join(lines) + "\n"


def test_code_table_reads_every_corner_and_code(tmp_path):
    codes = datasheet.read_code_table(write(tmp_path / "code_table.txt", code_rows()))
    assert codes[("fast", 7)]["f0"] == pytest.approx(2.2)
    assert codes[("tt", 0)]["f0"] == pytest.approx(0.25)
    text = datasheet.code_table(codes)
    row = [line for line in text.splitlines() if line.startswith("7 ")][0]
    # f0 columns in corner order, then ratio, Q and gain ranges over the corners
    assert row.split()[1:5] == ["2.000", "2.000", "2.200", "2.000"]
    assert "1.40 to 1.45" in row and "20.00 to 20.10" in row and "1.070 to 1.070" in row


def test_code_table_missing_row_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="slow code 5"):
        datasheet.read_code_table(write(tmp_path / "code_table.txt", code_rows(skip=("slow", 5))))


def test_code_table_garbled_row_fails(tmp_path):
    text = code_rows().replace("tt 4 1.2500", "tt 4 1.25.0")
    with pytest.raises(datasheet.InputError, match="numbers"):
        datasheet.read_code_table(write(tmp_path / "code_table.txt", text))


def test_code_table_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_code_table(tmp_path / "code_table.txt")
