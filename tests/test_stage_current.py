"""Design stage current table"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stage_current  # noqa: E402

CONFIGS = ["signoff/pa.limits.toml", "signoff/pa_core.toml", "benches/crossing_corners.toml"]


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setitem(stage_current.CODE4_MA, "tt", 3.0)
    monkeypatch.setitem(stage_current.CODE4_MA, "ff_hot", 5.0)


@pytest.mark.parametrize("code, corner, expected", [
    (4, "tt", 3.0e-3), (0, "tt", 1.5e-3), (7, "tt", 4.125e-3),
    (0, "ff_hot", 2.5e-3), (7, "ff_hot", 6.875e-3), (1, "ff_hot", 3.125e-3),
])
def test_known_code_and_corner(table, code, corner, expected):
    print(f"stage current: code {code} at {corner} is {expected * 1e3} mA")
    assert stage_current.design_current(code, corner) == pytest.approx(expected, rel=1e-12)


def test_table_rule_on_its_own_figures():
    for corner, code4 in stage_current.CODE4_MA.items():
        print(f"stage current: {corner} from {code4} mA at code 4")
        assert code4 > 0
        assert stage_current.design_current(4, corner) == pytest.approx(1e-3 * code4)
        assert stage_current.design_current(0, corner) == pytest.approx(0.5e-3 * code4)
        assert stage_current.design_current(7, corner) == pytest.approx(1.375e-3 * code4)


@pytest.mark.parametrize("config", CONFIGS)
def test_every_configured_corner_is_in_the_table(config):
    print(f"stage current: the corners of {config}")
    corners = [corner["name"] for corner in tomllib.loads((ROOT / config).read_text())["corner"]]
    assert corners
    for corner in corners:
        assert stage_current.design_current(4, corner) > 0


@pytest.mark.parametrize("corner", ["ss_warm", "nokit_tt", "", "TT"])
def test_unknown_corner_fails(corner):
    print(f"stage current: corner {corner!r} must fail")
    with pytest.raises(ValueError, match="corner"):
        stage_current.design_current(4, corner)


@pytest.mark.parametrize("code", [8, -1, 3.5, 4.0, "4", True, None])
def test_unknown_code_fails(code):
    print(f"stage current: code {code!r} must fail")
    with pytest.raises(ValueError, match="code"):
        stage_current.design_current(code, "tt")
