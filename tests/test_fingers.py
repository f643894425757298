# ----------------------------------------------------------------------------
# test_fingers.py : known answers for the merge of parallel fingers
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "layout/merge_fingers.py"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def diffusion(device):
    """{net: (area, perimeter)} of a device's drain and source."""
    values = dict(word.split("=") for word in device[6:])
    return {device[1]: (values["ad"], values["pd"]), device[3]: (values["as"], values["ps"])}


def test_turned_finger_joins_its_twins():
    text, before, after = merge((CASES / "fingers_pair.spice").read_text())
    assert (before, after) == (5, 3)
    first = devices(text)[0]
    assert first[2] == "inp" and first[4:6] == ["tail", "sg13_lv_pmos"] and first[-1] == "m=3"
    # the diffusion on tail keeps 1.68p and 8.42u, the one on foldn 2.28p and 12.76u
    assert diffusion(first) == {"tail": ("1.68p", "8.42u"), "foldn": ("2.28p", "12.76u")}


def test_finger_with_other_diffusion_stays_apart():
    text, _, _ = merge((CASES / "fingers_pair.spice").read_text())
    apart = [d for d in devices(text) if d[5] == "sg13_lv_pmos" and d[-1] == "m=1"]
    assert len(apart) == 1
    # as = 0 makes the kit compute both areas, so the finger keeps its drawn order
    assert apart[0][1:4] == ["tail", "inp", "foldn"]
    assert diffusion(apart[0]) == {"tail": ("1.68p", "8.42u"), "foldn": ("0", "0")}


def test_dummy_with_zero_source_area_keeps_its_order():
    text, _, _ = merge((CASES / "fingers_pair.spice").read_text())
    dummy = [d for d in devices(text) if d[5] == "sg13_lv_nmos"][0]
    values = dict(word.split("=") for word in dummy[6:])
    assert (values["ad"], values["as"]) == ("1.26p", "0")


def test_other_devices_pass_through():
    text, _, _ = merge((CASES / "fingers_pair.spice").read_text())
    assert "X5 foldn vss cap_cmim l=4.5u w=4.5u" in text
    assert "Cw0 foldn tail 1.5e-15" in text
    assert ".ends pair" in text


def test_given_multiplier_adds_up():
    text = (".subckt a d g s b\n"
            "X0 d g s b sg13_lv_nmos ad=1p as=2p w=1u l=1u m=2\n"
            "X1 s g d b sg13_lv_nmos ad=2p as=1p w=1u l=1u\n"
            ".ends a\n")
    merged, before, after = merge(text)
    assert (before, after) == (3, 1)
    assert devices(merged)[0][-1] == "m=3"


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge((CASES / "fingers_garbled.spice").read_text())


def test_netlist_without_subckt_or_mos_fails():
    with pytest.raises(NetlistError):
        merge("X0 d g s b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(NetlistError):
        merge(".subckt a d s\nC0 d s 1f\n.ends a\n")


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "out.spice").exists()
