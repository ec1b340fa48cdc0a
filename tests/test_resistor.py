# ==============================================================================
# test_resistor.py : the kit's rppd as the solver reads it
# ==============================================================================

import shutil

import pytest

from aegle_size import resistor, spice


def ngspice_rppd(tmp_path, w_um, l_um, temp):
    """Resistance and capacitance of one rppd from ngspice, both ends driven for the capacitance."""
    files = spice.kit_files(resistors=True)
    deck = "\n".join([
        "* rppd alone",
        f".lib {files['resistors']} res_typ",
        f".temp {temp:g}",
        "V1 a 0 DC 1 AC 1",
        "V2 b 0 DC 0 AC 1",
        f"XR a b 0 rppd w={w_um:g}u l={l_um:g}u",
        ".control",
        *spice.control_preamble(resistors=True),
        "op",
        "let r_value = 1 / i(v2)",
        "print r_value",
        "ac lin 1 1e6 1e6",
        "let c_value = -imag(i(v1) + i(v2)) / (2 * 3.141592653589793 * 1e6)",
        "print c_value",
        ".endc", ".end", ""])
    log = spice.run(deck, tmp_path, "rppd")
    return spice.printed(log, "r_value"), spice.printed(log, "c_value")


@pytest.mark.parametrize("w_um, l_um, temp", [(1.0, 100.0, 27), (1.0, 100.0, 125), (2.0, 10.0, -40),
                                              (0.5, 40.0, 125)])
def test_rppd_against_ngspice(tmp_path, w_um, l_um, temp):
    ohms, farads = ngspice_rppd(tmp_path, w_um, l_um, temp)
    values = resistor.card()
    assert resistor.resistance(w_um, l_um, temp, values) == pytest.approx(ohms, rel=1e-3)
    # both ends were driven, so the capacitance is that of two ends
    assert 2 * resistor.end_capacitance(w_um, l_um, values) == pytest.approx(farads, rel=0.02)


def test_rppd_rises_with_temperature_and_length():
    values = resistor.card()
    assert resistor.resistance(1.0, 100.0, 125, values) > resistor.resistance(1.0, 100.0, 27, values)
    assert resistor.resistance(1.0, 100.0, 27, values) > resistor.resistance(1.0, 50.0, 27, values)


@pytest.mark.parametrize("w_um, l_um", [(0.0, 10.0), (1.0, -1.0)])
def test_rppd_of_no_size_fails(w_um, l_um):
    with pytest.raises(resistor.ResistorError, match="rppd of W"):
        resistor.resistance(w_um, l_um, 27, resistor.card())


def kit_copy(tmp_path, edit=None):
    source = resistor.model_folder()
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("resistors_mod.lib", "cornerRES.lib"):
        shutil.copy(source / name, folder / name)
    if edit:
        path = folder / edit[0]
        path.write_text(path.read_text().replace(edit[1], edit[2], 1))
    return folder


def test_missing_model_file_fails(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "cornerRES.lib").unlink()
    with pytest.raises(resistor.ResistorError, match="kit model file missing: .*cornerRES.lib"):
        resistor.card(folder=folder)


@pytest.mark.parametrize("edit, message", [
    (("resistors_mod.lib", "+tc1=170e-6", "+tc1=x170e-6"), "tc1 is given 0 times"),
    (("resistors_mod.lib", "+rzspec=35e-6", "+rzspec=35e-6\n+rzspec=36e-6"), "rzspec is given 2 times"),
    (("cornerRES.lib", ".LIB res_typ\n", ".LIB res_none\n"), "no block from"),
    (("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=1.1*w"), "no single weff = w \\+ number"),
])
def test_garbled_model_file_fails(tmp_path, edit, message):
    folder = kit_copy(tmp_path, edit)
    with pytest.raises(resistor.ResistorError, match=message):
        resistor.card(folder=folder)
