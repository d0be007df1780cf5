import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/mismatch_table.py"
RECORD = Path("tests/cases/mismatch")
EXPECTED = ROOT / "tests/cases/mismatch.rst"
RUNS = ("loop:typ", "startup:slow")


def run(folder, out, runs=RUNS):
    command = [sys.executable, str(SCRIPT), str(folder), str(out), *runs]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def copy_record(tmp_path):
    folder = tmp_path / "record"
    shutil.copytree(ROOT / RECORD, folder)
    return folder


def test_record_gives_expected_table(tmp_path):
    out = tmp_path / "mismatch.rst"
    code, output = run(RECORD, out)
    assert code == 0, output
    assert out.read_text().splitlines() == EXPECTED.read_text().splitlines()


def test_sample_under_four_and_failed_run_are_listed(tmp_path):
    out = tmp_path / "mismatch.rst"
    run(RECORD, out)
    text = out.read_text()
    assert "- loop at typ, sample 2: excess gain 3.9 against 4" in text
    assert "- loop at typ, sample 4: the run gave no figures" in text
    assert "missed" in text


def test_nominal_run_is_not_a_sample(tmp_path):
    out = tmp_path / "mismatch.rst"
    run(RECORD, out)
    assert "     - 9\n" not in out.read_text()


def test_corner_not_run_fails(tmp_path):
    code, output = run(RECORD, tmp_path / "mismatch.rst", RUNS + ("loop:fast",))
    assert code != 0
    assert "loop was not run at fast" in output
    assert not (tmp_path / "mismatch.rst").exists()


def test_garbled_figure_fails(tmp_path):
    folder = copy_record(tmp_path)
    log = folder / "loop_typ/spec/loop_samples/typ_sample_1/post.log"
    log.write_text(log.read_text().replace("excess_gain = 5.0", "excess_gain = nan"))
    code, output = run(folder, tmp_path / "mismatch.rst")
    assert code != 0
    assert "excess_gain is nan" in output


def test_runs_without_a_commit_fail(tmp_path):
    folder = copy_record(tmp_path)
    (folder / "source.txt").unlink()
    code, output = run(folder, tmp_path / "mismatch.rst")
    assert code != 0
    assert "name no commit" in output
