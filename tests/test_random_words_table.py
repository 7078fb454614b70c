import importlib.util
import sys

from conftest import HERE

SCRIPT = HERE.parent / "scripts" / "random_words_table.py"
spec = importlib.util.spec_from_file_location("random_words_table", SCRIPT)
random_words_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(random_words_table)

FINISHED = """t_rise              =  2.050165e-08
bit_errors = 0
split_min_mv = 402.1
t_access_ns = 1.73
reads_measured = 18
cal_fail = 0
cal_code = 2
ready_ns = 1530.5
"""
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 1.49888e-07, timestep = 2.5e-21: cause unrecorded.
tran simulation(s) aborted
reads_measured = 0
cal_fail = 0
cal_code = 0
"""


def make_run(root, corner, text):
    folder = root / "spec" / "macro_random" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_deck_reads_match_the_sequence():
    assert random_words_table.deck_reads() == 18


def test_verdicts(tmp_path):
    make_run(tmp_path, "tt", FINISHED)
    make_run(tmp_path, "ss_cold", STOPPED)
    make_run(tmp_path, "ff_hot", FINISHED.replace("bit_errors = 0", "bit_errors = 3"))
    make_run(tmp_path, "sf_cold", FINISHED.replace("reads_measured = 18", "reads_measured = 17")
             .replace("t_access_ns = 1.73\n", ""))
    run = tmp_path / "spec" / "macro_random"
    rows = {corner: random_words_table.read_run(run / corner, 18) for corner in random_words_table.CORNERS}

    assert rows["tt"]["verdict"] == "pass" and rows["tt"]["reached"] == "yes"
    assert rows["ss_cold"]["reached"] == "no" and rows["ss_cold"]["verdict"] == "FAIL"
    assert rows["ss_cold"]["note"] == "timestep too small at 149.9 ns"
    assert "cal_code" not in rows["ss_cold"]
    assert rows["ff_hot"]["reached"] == "yes" and rows["ff_hot"]["verdict"] == "FAIL"
    assert rows["sf_cold"]["verdict"] == "FAIL" and rows["sf_cold"]["note"] == "no t_access_ns"
    assert rows["fs_hot"]["verdict"] == "FAIL" and rows["fs_hot"]["note"] == "no run"


def test_a_missing_corner_fails_the_table(tmp_path, monkeypatch):
    make_run(tmp_path, "tt", FINISHED)
    doc = tmp_path / "doc.md"
    doc.write_text("# Case\n\nText.\n\n## Results\n\nOld table.\n")
    csv = tmp_path / "table.csv"
    monkeypatch.setattr(sys, "argv", ["random_words_table.py", str(tmp_path), str(csv), str(doc),
                                      "--revision", "abc1234"])
    assert random_words_table.main() == 1
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# Typed out by scripts/random_words_table.py") and "abc1234" in lines[0]
    assert lines[2] == "tt,yes,0,18,1.73,2,0,1530.5,pass,"
    assert lines[3].startswith("ss_cold,no,") and lines[3].endswith("FAIL,no run")
    text = doc.read_text()
    assert "Old table" not in text and text.startswith("# Case\n\nText.\n\n## Results\n")
    assert "| tt | yes | 0 | 18 | 1.73 | 2 | pass |" in text
    assert "| ss_cold | no | none | none | none | none | FAIL (no run) |" in text


def test_five_clean_runs_pass(tmp_path, monkeypatch):
    for corner in random_words_table.CORNERS:
        make_run(tmp_path, corner, FINISHED)
    doc = tmp_path / "doc.md"
    doc.write_text("# Case\n\n## Results\n")
    monkeypatch.setattr(sys, "argv", ["random_words_table.py", str(tmp_path), str(tmp_path / "table.csv"), str(doc)])
    assert random_words_table.main() == 0
