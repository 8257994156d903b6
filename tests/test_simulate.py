"""View of a cell in the sign-off netlist"""

import pytest

from fulrest.simulate import SimulationError, cell_view


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_extracted_and_schematic_titles(tmp_path):
    netlist = write(tmp_path, "* The cells of bench enc\n* fulrest_fbnet, extracted by Magic\n.subckt fulrest_fbnet IN OUT\n.ends\n* fulrest_ota\n.subckt fulrest_ota A\n.ends\n")
    assert cell_view(netlist, "fulrest_fbnet") == "extracted"
    assert cell_view(netlist, "fulrest_ota") == "schematic"


def test_missing_or_repeated_title_fails(tmp_path):
    with pytest.raises(SimulationError):
        cell_view(write(tmp_path, "* fulrest_ota\n.subckt fulrest_ota A\n.ends\n"), "fulrest_fbnet")
    with pytest.raises(SimulationError):
        cell_view(write(tmp_path, "* fulrest_fbnet\n* fulrest_fbnet, extracted by Magic\n"), "fulrest_fbnet")
