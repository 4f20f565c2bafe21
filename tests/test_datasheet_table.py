# -----------------------------------------------------------------------------
# test_datasheet_table.py    tests of the characterisation table script
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def make_runs(tmp_path, values, corner="tt", status="0", bench="psrr"):
    """An --out folder with a nominal run and one sample run for each value of psrr_db_c0."""
    folder = tmp_path / f"{bench}-{corner}"
    runs = folder / "spec" / bench
    (runs / corner).mkdir(parents=True)
    (runs / corner / "run.log").write_text("psrr_db_c0 = 300\n")
    for index, value in enumerate(values, start=1):
        run = runs / f"{corner}_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(f"Doing analysis\npsrr_db_c0 = {value}\npsrr_db = {value}\npsrr_db = 1\n")
    (tmp_path / f"{bench}-{corner}.rc").write_text(status)
    return folder


# -----------------------------------------------------------------------------
# Worst and median
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[41.4, 57.2, 63.0], [63.0, 57.2, 41.4]])
def test_worst_is_the_lowest_in_either_order(values):
    assert table.worst(values, "min") == 41.4
    assert table.worst(values, "max") == 63.0


def test_samples_give_worst_and_median_of_their_own_values(tmp_path):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0])
    corner, samples = table.collect_samples(folder, "psrr", ["psrr_db_c0"], [], 3)
    assert corner == "tt"
    # the nominal run's 300 dB is not a sample
    assert samples["psrr_db_c0"] == [50.0, 41.0, 60.0]


def test_sampled_table_prints_worst_and_median(tmp_path, capsys):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0])
    status = table.main(["psrr", str(folder), "--figures", "psrr_db_c0:min", "--samples", "3"])
    out = capsys.readouterr().out
    assert status == 0
    assert "41.00" in out and "50.00" in out
    assert "300" not in out


# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

def test_a_missing_sample_fails(tmp_path):
    folder = make_runs(tmp_path, [50.0, 41.0])
    with pytest.raises(table.TableError):
        table.collect_samples(folder, "psrr", ["psrr_db_c0"], [], 3)


def test_a_failed_run_fails(tmp_path):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0], status="1")
    with pytest.raises(table.TableError):
        table.collect_samples(folder, "psrr", ["psrr_db_c0"], [], 3)


def test_a_missing_exit_status_fails(tmp_path):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0])
    (tmp_path / "psrr-tt.rc").unlink()
    with pytest.raises(table.TableError):
        table.collect_samples(folder, "psrr", ["psrr_db_c0"], [], 3)


@pytest.mark.parametrize("text", ["", "psrr_db_c0 = \n", "psrr_db_c0 = 4x1\n", "psrr_db_c0 = nan\n",
                                  "psrr_db_c0 = 41\npsrr_db_c0 = 42\n"])
def test_an_empty_garbled_or_doubled_sample_fails(tmp_path, text):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0])
    (folder / "spec" / "psrr" / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(table.TableError):
        table.collect_samples(folder, "psrr", ["psrr_db_c0"], [], 3)


def test_a_figure_without_its_worst_end_is_refused(tmp_path):
    folder = make_runs(tmp_path, [50.0, 41.0, 60.0])
    with pytest.raises(SystemExit):
        table.main(["psrr", str(folder), "--figures", "psrr_db_c0", "--samples", "3"])
