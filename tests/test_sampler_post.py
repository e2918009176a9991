import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sampler_post", ROOT / "benches" / "sampler_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def test_devices_cover_every_mos():
    path = ROOT / "circuits" / "sampler.sp"
    table = post.devices(str(path))
    count = sum(1 for line in path.read_text().splitlines() if " sg13_lv_" in line)
    assert len(table) == count
    assert table["xswitch"] == ("vin", "xs.gate", "vout")
    assert table["xhold_nen"] == ("xs.stack", "en", "0")


def test_devices_missing_subckt(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\nxm a b a a sg13_lv_nmos w=1u l=0.13u\n.ends other\n")
    with pytest.raises(ValueError):
        post.devices(str(path))
