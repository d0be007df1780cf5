import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/schematic_view.py"
CASES = Path("tests/cases")
RECORD = CASES / "schematic_view"
CONFIG = CASES / "schematic_view.toml"


def run(folder, out, benches=("sensor", "loop")):
    command = [sys.executable, str(SCRIPT), str(folder), str(out), *benches, "--config", str(CONFIG)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def copy_record(tmp_path):
    folder = tmp_path / "record"
    shutil.copytree(ROOT / RECORD, folder)
    return folder


def test_record_gives_expected_table(tmp_path):
    out = tmp_path / "schematic_view.rst"
    code, output = run(RECORD, out)
    assert code == 0, output
    assert out.read_text().splitlines() == (ROOT / CASES / "schematic_view.rst").read_text().splitlines()


def test_missing_figure_fails(tmp_path):
    folder = copy_record(tmp_path)
    values = folder / "loop/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("spurious_gain,")))
    out = tmp_path / "schematic_view.rst"
    code, output = run(folder, out)
    assert code != 0
    assert "no figure at typ for row spurious_gain" in output
    assert not out.exists()


def test_unparsable_figure_fails(tmp_path):
    folder = copy_record(tmp_path)
    values = folder / "loop/spec/values.csv"
    for garbled in ["4.9.1", "nan", ""]:
        values.write_text((ROOT / RECORD / "loop/spec/values.csv").read_text().replace("4.875", garbled))
        code, output = run(folder, tmp_path / "schematic_view.rst")
        assert code != 0
        assert f"unreadable figure {garbled!r} in row excess_gain" in output


def test_bench_not_run_fails(tmp_path):
    folder = copy_record(tmp_path)
    code, output = run(folder, tmp_path / "schematic_view.rst", ("sensor", "loop", "bias"))
    assert code != 0
    assert "the bias bench was not run" in output

    shutil.rmtree(folder / "sensor")
    code, output = run(folder, tmp_path / "schematic_view.rst")
    assert code != 0
    assert "the sensor bench was not run" in output


def test_runs_without_commit_fail(tmp_path):
    folder = copy_record(tmp_path)
    (folder / "source.txt").unlink()
    code, output = run(folder, tmp_path / "schematic_view.rst")
    assert code != 0
    assert "name no commit" in output
