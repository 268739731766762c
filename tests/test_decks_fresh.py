import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ["macro.sp", "access.sp", "energy.sp", "standby.sp", "leakage.sp", "reset.sp"]


def test_committed_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_benches.py"), str(tmp_path)], check=True)
    for name in DECKS:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), f"benches/{name} is stale"
