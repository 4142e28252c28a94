import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import merge  # noqa: E402

FINGERS = """* cell
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.6u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.6u l=0.26u pre_layout=0
X3 d g s vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 d vss rppd l=10u w=1u
Cw0 d s 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_with_swapped_diffusions_join():
    first = devices(merge(FINGERS))[0]
    assert first[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    params = dict(item.split("=") for item in first[6:])
    assert float(params["w"]) == pytest.approx(1.2e-6)
    assert params["ng"] == "2"
    # drain d collects ad of X0 and as of X1, source s the other two
    assert float(params["ad"]) == pytest.approx(0.1e-12 + 0.4e-12)
    assert float(params["as"]) == pytest.approx(0.2e-12 + 0.3e-12)
    assert float(params["pd"]) == pytest.approx(1e-6 + 4e-6)
    assert float(params["ps"]) == pytest.approx(2e-6 + 3e-6)
    assert params["pre_layout"] == "0"


def test_other_lengths_bulks_and_elements_stay_apart():
    merged = merge(FINGERS)
    assert len(devices(merged)) == 3
    assert "X4 d vss rppd l=10u w=1u" in merged
    assert "Cw0 d s 1.5e-15" in merged
    assert merged.index(".subckt") < merged.index("XM1") < merged.index(".ends")


def test_fingers_with_other_model_parameters_stay_apart():
    text = ("X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0\n"
            "X1 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=1\n")
    assert len(devices(merge(text))) == 2


def test_a_multi_finger_line_is_refused():
    with pytest.raises(ValueError):
        merge("X0 d g s vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0 as=0 pd=0 ps=0\n")


def test_a_garbled_number_is_refused():
    with pytest.raises(ValueError):
        merge("X0 d g s vss sg13_lv_nmos ad=0.1q pd=1u as=0.2p ps=2u w=0.6u l=0.13u\n")
