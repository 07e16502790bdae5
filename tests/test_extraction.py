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
    # the shorted dummy X2 is dropped
    assert junctions == ["X0 A A VSS VSS npn13g2 nx=1 selft=0", "X1 B B VSS VSS npn13g2 nx=1 selft=0"]
    assert "X3 A B VSS rppd l=3.24u w=1u b=0" in lines
    assert "Cw0 A B 1.5e-16" in lines


def test_parallel_fingers_merge_into_one_device():
    text = "\n".join([
        ".subckt pair D G S VSS",
        "X0 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0",
        "X1 S G D VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0",
        "X2 D G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=2u pre_layout=0",
        "X3 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=2u pre_layout=0",
        "X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0",
        "Cw0 D G 1e-16",
        ".ends"])
    merged, fingers, dropped = extraction.merge(text)
    lines = merged.splitlines()
    # X1 has drain and source exchanged, so its areas join X0's the other way round
    assert "X0 D G S VSS sg13_lv_nmos as=2.65e-12 ad=1.9e-12 ps=1.606e-05 pd=1.076e-05 w=1e-05 ng=2 l=2u pre_layout=0" in lines
    # another finger width, and areas that the model computes, stay devices of their own
    assert any(line.startswith("X2 ") for line in lines) and any(line.startswith("X3 ") for line in lines)
    assert not any(line.startswith("X4 ") for line in lines)
    assert (fingers, dropped) == (1, 1)
    assert "Cw0 D G 1e-16" in lines


def test_short_fingers_keep_a_mismatch_draw_each():
    text = "\n".join([
        ".subckt pair D G S VSS",
        "X0 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        "X1 D G S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        ".ends"])
    merged, fingers, dropped = extraction.merge(text)
    assert merged.splitlines() == text.splitlines()
    assert (fingers, dropped) == (0, 0)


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
