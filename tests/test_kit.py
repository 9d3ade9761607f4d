import pytest

from ensub.kit import Kit, KitError


def fake_kit(root):
    return Kit("nokit", "sky130_fd_sc_hd", "sky130_fd_sc_hd__tt_025C_1v80.lib", "models.lib.spice", root)


def test_missing_kit(tmp_path):
    with pytest.raises(KitError, match="kit nokit not found"):
        fake_kit(tmp_path).liberty


def test_missing_kit_file(tmp_path):
    (tmp_path / "nokit" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    with pytest.raises(KitError, match="kit file missing: .*sky130_fd_sc_hd__tt_025C_1v80.lib"):
        fake_kit(tmp_path).liberty
    with pytest.raises(KitError, match="kit file missing: .*models.lib.spice"):
        fake_kit(tmp_path).models
