import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "xschem" / "gen_schematics.py"
LISTS = sorted((ROOT / "xschem" / "devices").glob("*.spice"))


def generate(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_committed_schematics_match_their_device_lists(tmp_path):
    assert LISTS
    assert generate("--out", tmp_path).returncode == 0
    for path in LISTS:
        drawn = ROOT / "xschem" / f"{path.stem}.sch"
        assert (tmp_path / drawn.name).read_text() == drawn.read_text(), f"{drawn.name} is stale"


def test_unknown_block_fails(tmp_path):
    result = generate("--out", tmp_path, "alym_nosuchblock")
    assert result.returncode != 0
    assert "no device list" in result.stderr


def test_device_without_kit_model_fails(tmp_path, monkeypatch):
    sys.path.insert(0, str(SCRIPT.parent))
    import gen_schematics
    bad = ".subckt alym_bad A:I VDD:B VSS:B\nXM1 A A VSS VSS nfet_made_up w=1u l=1u\n.ends\n"
    try:
        gen_schematics.parse(bad)
    except gen_schematics.ListError as error:
        assert "not a kit device" in str(error)
    else:
        raise AssertionError("a device of no kit model was accepted")


def test_port_without_direction_fails():
    sys.path.insert(0, str(SCRIPT.parent))
    import gen_schematics
    try:
        gen_schematics.parse(".subckt alym_bad A VDD:B\n.ends\n")
    except gen_schematics.ListError as error:
        assert "direction" in str(error)
    else:
        raise AssertionError("a port with no direction was accepted")
