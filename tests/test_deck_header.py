import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import Kit, KitError  # noqa: E402

# Section of each kit's model library at the ss corner.
SECTIONS = [("sky130", "ss"), ("sg13g2", "mos_ss")]


@pytest.mark.parametrize("kit_name,section", SECTIONS)
def test_header_at_one_corner(kit_name, section):
    kit = Kit(kit_name)
    library = pathlib.Path(os.environ["PDK_ROOT"]) / kit.fact("models")
    header = kit.deck_header("ss", 45, full=True)
    assert header == [f".lib {library} {section}", ".temp 45", ".options reltol=1e-4"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_header_options(kit_name):
    kit = Kit(kit_name)
    assert kit.deck_header("tt", 27, full=True, options=())[-1] == ".temp 27"
    header = kit.deck_header("tt", 27, full=True, options=("reltol=1e-3", "gmin=1e-15"))
    assert header[-1] == ".options reltol=1e-3 gmin=1e-15"


def test_sweep_header_takes_the_continuous_files():
    kit = Kit("sky130")
    header = kit.deck_header("tt", 25, full=False)
    includes = [line for line in header if line.startswith(".include")]
    assert includes and all("/continuous/" in line for line in includes)
    assert not any(line.startswith(".lib") for line in header)
    assert header[-2:] == [".temp 25", ".options reltol=1e-4"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("full", [True, False])
def test_unknown_corner_fails(kit_name, full):
    with pytest.raises(KitError, match=f"kit '{kit_name}' has no corner 'typical'"):
        Kit(kit_name).deck_header("typical", 27, full=full)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit").deck_header("tt", 27, full=True)


def test_missing_library_fails(monkeypatch, tmp_path):
    kit = Kit("sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="model library .* is missing"):
        kit.deck_header("tt", 27, full=True)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.deck_header("tt", 27, full=True)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_spiceinit_runs_one_thread(kit_name, tmp_path):
    kit = Kit(kit_name)
    path = kit.write_spiceinit(tmp_path)
    assert path == tmp_path / ".spiceinit"
    lines = path.read_text().splitlines()
    assert lines == kit.spiceinit() and lines[-1] == "set num_threads=1"
