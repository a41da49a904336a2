import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
SWAPPED = ROOT / "tests" / "faults" / "swapped_tables.patch"


def touched(patch):
    lines = patch.read_text().splitlines()
    return sorted({line[len("+++ b/"):].split("\t")[0] for line in lines if line.startswith("+++ b/")})


def copy(files, folder):
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, folder / name)
    return folder


def dry_run(patch, folder):
    # Exact context only, and no questions: a patch that applies with fuzz or looks applied already counts as stale.
    command = ["patch", "-p1", "--dry-run", "--forward", "--batch", "--fuzz=0", "-d", str(folder), "-i", str(patch)]
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def test_swapped_tables_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in SWAPPED.read_text().split("\n", 1)[0].lower()
    assert touched(SWAPPED) == ["douse/gmid/table.py"]


def test_swapped_tables_patch_applies_to_the_source(tmp_path):
    code, text = dry_run(SWAPPED, copy(touched(SWAPPED), tmp_path))
    assert code == 0, f"{SWAPPED.name} no longer applies to the source:\n{text}"
    assert "FAILED" not in text and "fuzz" not in text


def test_swapped_tables_patch_refuses_a_source_it_was_applied_to(tmp_path):
    folder = copy(touched(SWAPPED), tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(SWAPPED)], stdin=subprocess.DEVNULL,
                   capture_output=True, check=True, timeout=60)
    code, text = dry_run(SWAPPED, folder)
    assert code != 0, text


def test_swapped_tables_patch_refuses_a_missing_source(tmp_path):
    code, text = dry_run(SWAPPED, tmp_path)
    assert code != 0, text


def test_swapped_tables_patch_refuses_a_changed_source(tmp_path):
    folder = copy(touched(SWAPPED), tmp_path)
    path = folder / "douse" / "gmid" / "table.py"
    text = path.read_text()
    assert text.count("frame.device == device") == 1
    path.write_text(text.replace("frame.device == device", "frame['device'] == device"))
    code, output = dry_run(SWAPPED, folder)
    assert code != 0, output
