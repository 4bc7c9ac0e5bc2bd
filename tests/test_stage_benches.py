"""Stage and driver testbench generator"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches" / "stage_benches.py"
DECKS = ("driver.sp", "stage_open_loop.sp", "stage_ron.sp")


def generate(*arguments):
    return subprocess.run(
        [sys.executable, str(GENERATOR), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT, check=False,
    )


def test_decks_match_committed(tmp_path):
    result = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    for name in DECKS:
        print(f"comparing benches/{name}")
        generated = (tmp_path / name).read_bytes()
        committed = (ROOT / "benches" / name).read_bytes()
        assert generated == committed, f"benches/{name} is stale or edited, run benches/stage_benches.py"


def test_missing_folder_is_created(tmp_path):
    folder = tmp_path / "new" / "decks"
    result = generate(folder)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in folder.iterdir()) == sorted(DECKS)


def test_bad_arguments_fail(tmp_path):
    # Reject an unknown option and a second folder
    for arguments in (["--corner", "tt"], [tmp_path / "a", tmp_path / "b"]):
        print(f"trying {' '.join(map(str, arguments))}")
        assert generate(*arguments).returncode != 0

    # Reject a file given as the folder
    target = tmp_path / "deck.sp"
    target.write_text("")
    result = generate(target)
    assert result.returncode != 0
    assert "not a folder" in result.stderr
    assert target.read_text() == ""
