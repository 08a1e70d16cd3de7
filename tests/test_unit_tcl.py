# Unit capacitor Tcl writer

from pathlib import Path

import pytest

from plumb.cli import main
from plumb.layout.magic import LayoutError
from plumb.layout.unit import unit_tcl

CASES = Path(__file__).parent / "cases"


# hold the side to the capm minimum

def test_side_under_capm_minimum_fails():
    with pytest.raises(LayoutError, match="capm minimum") as error:
        unit_tcl("0.995")
    print(f"0.995 um refused: {error.value}")


def test_side_at_capm_minimum_passes():
    text = unit_tcl("1.0")

    # check the drawn plate
    assert "box 0.000um 0.000um 1.000um 1.000um; paint mimcap" in text
    print("1.0 um drawn")


# refuse off-grid and garbled sides

def test_side_off_grid_fails():
    with pytest.raises(LayoutError, match="grid") as error:
        unit_tcl("1.662")
    print(f"1.662 um refused: {error.value}")


@pytest.mark.parametrize("side", ["abc", "", None, "nan", "inf", "-1"])
def test_garbled_side_fails(side):
    with pytest.raises(LayoutError) as error:
        unit_tcl(side)
    print(f"{side!r} refused: {error.value}")


# compare with the committed case

def test_side_1p66_matches_committed_case():
    expected = (CASES / "cdac_unit_1p66.tcl").read_text()
    assert unit_tcl("1.66") == expected
    print(f"cdac_unit_1p66.tcl: {len(expected.splitlines())} lines agree")


# run the command line

def test_cli_refuses_side_under_minimum(tmp_path, capsys):
    output = tmp_path / "cdac_unit.tcl"
    assert main(["unit", "--side", "0.995", "-o", str(output)]) == 2

    # check the reason and that nothing was written
    error = capsys.readouterr().err
    assert error.startswith("plumb: ") and "capm minimum" in error
    assert not output.exists()
    print(f"cli refused: {error.strip()}")


def test_cli_writes_side_1p66(tmp_path, capsys):
    output = tmp_path / "cdac_unit.tcl"
    assert main(["unit", "--side", "1.66", "-o", str(output)]) == 0

    # compare with the committed case
    assert output.read_text() == (CASES / "cdac_unit_1p66.tcl").read_text()
    assert capsys.readouterr().err == ""
    print("cli wrote the committed case")
