import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("extraction", ROOT / "layout" / "extraction.py")
extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extraction)


def test_every_junction_gets_the_schematic_parameters(tmp_path):
    output = tmp_path / "pair.spice"
    assert extraction.main(["pair", str(CASES / "junctions.spice"), str(CASES / "junctions_magic.spice"),
                            str(output)]) == 0
    lines = output.read_text().splitlines()
    junctions = [line for line in lines if "npn13g2" in line]
    # the shorted dummy too, since it self-heats as much as the others
    assert junctions == ["X0 A A VSS VSS npn13g2 nx=1 selft=0", "X1 B B VSS VSS npn13g2 nx=1 selft=0",
                         "X2 VSS VSS VSS VSS npn13g2 nx=1 selft=0"]
    assert "X3 A B VSS rppd l=3.24u w=1u b=0" in lines
    assert "Cw0 A B 1.5e-16" in lines


def test_junctions_that_differ_in_the_schematic_fail(tmp_path):
    schematic = tmp_path / "mixed.spice"
    schematic.write_text((CASES / "junctions.spice").read_text().replace("xq2 B B VSS VSS npn13G2 Nx=1 selft=0",
                                                                         "xq2 B B VSS VSS npn13G2 Nx=1"))
    with pytest.raises(extraction.ExtractionError, match="differ"):
        extraction.restore(CASES / "junctions_magic.spice", schematic, "pair")


def test_an_extracted_value_against_the_schematic_fails(tmp_path):
    extracted = tmp_path / "magic.spice"
    extracted.write_text((CASES / "junctions_magic.spice").read_text().replace("X1 B B VSS VSS npn13g2 nx=1",
                                                                               "X1 B B VSS VSS npn13g2 nx=2"))
    with pytest.raises(extraction.ExtractionError, match="nx=2"):
        extraction.restore(extracted, CASES / "junctions.spice", "pair")


@pytest.mark.parametrize("cell", ["other", "pair"])
def test_missing_cell_or_junctions_fail(tmp_path, cell):
    extracted = tmp_path / "magic.spice"
    text = (CASES / "junctions_magic.spice").read_text()
    extracted.write_text(text if cell == "other" else "\n".join(line for line in text.splitlines()
                                                                 if "npn13g2" not in line))
    with pytest.raises(extraction.ExtractionError):
        extraction.restore(extracted, CASES / "junctions.spice", cell)
