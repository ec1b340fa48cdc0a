# ==============================================================================
# test_spice.py : kit set-up and error handling of own ngspice runs
# ==============================================================================

import pytest

from aegle_size import spice

PROBE = """\
* sg13_hv_nmos probe point
{header}
VG g 0 1.0
VD d 0 1.65
XM d g 0 0 sg13_hv_nmos w=10u l=1u ng=1
.control
{preamble}
op
print -i(VD)
.endc
.end
"""


def probe_deck():
    return PROBE.format(header="\n".join(spice.header()),
                        preamble="\n".join(spice.control_preamble()))


def test_probe_point_with_wrong_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    log = spice.run(probe_deck(), tmp_path)
    assert spice.printed(log, "-i(vd)") == pytest.approx(77e-6, rel=0.02)


def test_empty_pdk_root_names_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="missing: .*cornerMOShv.lib"):
        spice.header()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_files()


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no MOS corner 'nokit'"):
        spice.header(corner="nokit")


def test_deck_error_fails(tmp_path):
    deck = probe_deck().replace("sg13_hv_nmos w=10u", "sg13_hv_nokit w=10u")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_printed_missing_fails():
    with pytest.raises(spice.SpiceError, match="printed 0 times"):
        spice.printed("gm = 1e-3\n", "gds")


def test_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="printed 2 times"):
        spice.printed("gm = 1e-3\ngm = 2e-3\n", "gm")


def test_printed_garbled_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.printed("gm = 1e-3x\n", "gm")
