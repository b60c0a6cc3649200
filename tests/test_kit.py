# corner headers of the sizing tables

import pytest

from fujclk import kit


def test_a_missing_kit_names_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "COMBINED", tmp_path / "sky130A" / "libs.tech" / "combined")
    with pytest.raises(kit.KitError, match="set PDK_ROOT"):
        kit.header("tt_1v80_27C")


@pytest.mark.parametrize("corner", ["", "nokit_corner"])
def test_an_empty_or_unknown_corner_names_the_known_ones(corner):
    with pytest.raises(kit.KitError, match="known: tt_1v80_27C, ss_1v71_125C, ff_1v89_m40C"):
        kit.header(corner)
