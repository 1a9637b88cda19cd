"""benches/headroom.py's composite devices: a series stack that shares its gate is judged by its drain-end device."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core_devices  # noqa: E402
import headroom  # noqa: E402

CASE = ROOT / "tests" / "cases" / "headroom" / "stacks.spice"


def test_stacks_found_and_mapped_to_their_drain_end():
    schem = core_devices.schematic_devices(CASE.read_text())
    assert headroom.stacks(schem) == {"x2.xmb": "x2.xma", "x2.xp1": "x2.xp3", "x2.xp2": "x2.xp3"}


def test_devices_split_into_ota_and_cmfb_lists():
    text = CASE.read_text()
    devs = core_devices.devices(text)
    lines = headroom.device_lines(devs, headroom.stacks(core_devices.schematic_devices(text)))
    assert "let ndev_ota_expected = 2" in lines
    # cmfb: ma, p3, q1, q2, q3 judged; mb, p1, p2 left to their stacks' top devices
    assert "let ndev_cmfb_expected = 5" in lines
    assert "x2.xmb." not in lines and "x2.xp1." not in lines and "x2.xma.nsg13_lv_nmos" in lines
