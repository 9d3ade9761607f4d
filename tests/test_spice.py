import pytest

import ensub.spice
from ensub.spice import SpiceError, deck_header, deck_key, file_hash, require_ngspice


def header_for(models, netlist):
    return deck_header("charge Z", [".param corner_factor=1", f".include {models}"], [netlist],
                       "method=gear", 25)


def test_header_hashes_models_and_copies_the_netlist(tmp_path):
    models = tmp_path / "models.spice"
    netlist = tmp_path / "cell.spice"
    models.write_text(".model n nmos\n")
    netlist.write_text(".subckt cell a b\n.ends\n")
    file_hash.cache_clear()

    before = header_for(models, netlist)
    assert f"* sha256 {file_hash(str(models))} {models}\n" in before
    assert ".subckt cell a b\n.ends\n" in before
    assert str(netlist) not in before

    netlist.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    after = header_for(models, netlist)
    assert after != before
    assert deck_key(after) != deck_key(before)
    assert [line for line in after.splitlines() if str(models) in line] == \
        [line for line in before.splitlines() if str(models) in line]


def test_missing_ngspice(monkeypatch):
    monkeypatch.setattr(ensub.spice.shutil, "which", lambda name: None)
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        require_ngspice()
