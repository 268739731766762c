import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_array_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen_array.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["alym_array_drawn.spice"]
    drawn = ROOT / "spice" / "alym_array_drawn.spice"
    assert (tmp_path / drawn.name).read_text() == drawn.read_text(), "spice/alym_array_drawn.spice is stale"


def test_array_holds_only_the_cells():
    lines = (ROOT / "spice" / "alym_array_drawn.spice").read_text().splitlines()
    kinds = [line.split()[-1] for line in lines if line.startswith("X")]
    assert kinds.count("alym_cell") == 256
    assert kinds.count("alym_cell_fixed0") == kinds.count("alym_cell_fixed1") == 16
    assert kinds.count("alym_cell_replica") == 18
    assert len(kinds) == 306
