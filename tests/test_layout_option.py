import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sizing import characterize, maneatis, node  # noqa: E402
from sizing.node import SizingError  # noqa: E402


class Stop(Exception):
    pass


# OPTION PARSING

def test_layout_option_defaults_to_the_estimate():
    assert maneatis.command_parser().parse_args(["--kit", "sky130"]).layout_ff == characterize.LAYOUT_ESTIMATE_FF


@pytest.mark.parametrize("value", [36.0, 9.5])
def test_layout_option_parsed(value):
    assert maneatis.command_parser().parse_args(["--kit", "sky130", "--layout-ff", str(value)]).layout_ff == value


# THE VALUE THE BALANCE TAKES
# Step 1 of the sizing hands each candidate to tail_for_frequency, so a
# stand-in there reads the design that the balance is given, predicts it
# once and stops the sizing.
@pytest.mark.parametrize("value", [36.0, 9.5])
def test_layout_option_reaches_the_balance(value, monkeypatch):
    seen = {}

    def stand_in(corner, design, frequency, layout=True, start=1e-6):
        seen["design"] = design
        seen["prediction"] = node.predict(corner, design, start, layout, refuse=False)
        raise Stop

    monkeypatch.setattr(maneatis, "tail_for_frequency", stand_in)
    with pytest.raises(Stop):
        maneatis.main(["--kit", "sky130", "--pair-gmid", "18", "--ratio-n", "16", "--layout-ff", str(value),
                       "--dry-run"])
    assert seen["design"].layout_ff == value
    assert seen["prediction"].point.capacitances["layout"] == pytest.approx(value * 1e-15, rel=1e-12)


# THE RECORDED COMMAND

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_recorded_options_of_the_committed_sizes(kit):
    options = maneatis.recorded_options(kit)
    assert options.kit == kit
    assert options.layout_ff == characterize.LAYOUT_ESTIMATE_FF


@pytest.mark.parametrize("first, message", [
    ("set ::kit sky130", "records no sizing command"),
    (maneatis.HEADER + "python3 sizing/maneatis.py --kit sg13g2", "for kit 'sg13g2'"),
    (maneatis.HEADER + "python3 sizing/maneatis.py --kit sky130 --no-such-option", "does not parse")])
def test_recorded_options_refuse_a_garbled_sizes_file(tmp_path, first, message):
    path = tmp_path / "sizes.tcl"
    path.write_text(first + "\nset ::kit sky130\n")
    with pytest.raises(SizingError, match=message):
        maneatis.recorded_options("sky130", path)


def test_recorded_options_refuse_a_missing_sizes_file(tmp_path):
    with pytest.raises(SizingError, match="no sizes file"):
        maneatis.recorded_options("sky130", tmp_path / "sizes.tcl")
