import importlib.util

import pytest

from isoquart import sizes

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("widths", ROOT / "design" / "levers" / "widths.py")
widths = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(widths)


@pytest.mark.parametrize("cell, other", [("input_combiner", "output_combiner"),
                                         ("output_combiner", "input_combiner")])
def test_variant_doubles_one_width_only(cell, other):
    design = sizes.load(ROOT / "design" / "sizes.toml")
    found = sizes.parse(widths.variant(design, cell, "a test"))
    assert found[cell].device.w == pytest.approx(2 * design[cell].device.w)
    assert found[cell].device.l == design[cell].device.l and found[cell].device.fingers == design[cell].device.fingers
    assert found[other] == design[other] and found[cell].load == design[cell].load
    assert found.replica.n == design.replica.n and found.k_target == design.k_target


def test_committed_variants_are_what_the_script_writes(tmp_path):
    widths.main(str(ROOT / "design" / "sizes.toml"), str(tmp_path))
    for name in widths.VARIANTS:
        assert (tmp_path / f"{name}.toml").read_text() == (ROOT / "design" / "levers" / f"{name}.toml").read_text()


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(sizes.SizesError):
        widths.main(str(tmp_path / "none.toml"), str(tmp_path))
