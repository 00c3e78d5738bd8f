"""Known answers for the ENC breakdown of bench/noise_shares.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise_shares  # noqa: E402
from noise_shares import SharesError  # noqa: E402

SCHEMATIC = """* toy CSA
.subckt achrun_csa vdd vss in out ib
xm1 fold in vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4 m=1 ; input
xm2 fold vbn vss vss sg13_lv_nmos w=20u l=2u ng=4 m=1 ; fold sink
xmb1 ib ib vss vss sg13_lv_nmos w=2.5u l=2u ng=1 m=1
xrb1_1 ib r1 vss rppd w=0.5e-6 l=10e-6 b=0
xrb1_2 r1 vbn vss rppd w=0.5e-6 l=10e-6 b=0
xcb1 vss vbn vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends achrun_csa
"""

# As Magic writes it: numbered devices, fingers split, drain and source swapped, a dummy, and the
# resistor chain in three sections with nets of its own
EXTRACTED = """* The cells of bench enc
.subckt achrun_csa vdd vss in out ib
X0 vdd in fold vdd sg13_lv_pmos w=2.5u l=0.5u m=3
X7 fold in vdd vdd sg13_lv_pmos w=2.5u l=0.5u
X3 vss vbn fold vss sg13_lv_nmos w=5u l=2u m=4
X9 vss vss vss vss sg13_lv_nmos w=2.5u l=2u
X4 ib ib vss vss sg13_lv_nmos w=2.5u l=2u
X11 ib net_1_2 vss rppd l=6.6u w=0.5u
X12 net_1_2 net_3_4 vss rppd l=6.8u w=0.5u
X13 net_3_4 vbn vss rppd l=6.6u w=0.5u
X20 vss vbn vss vss sg13_lv_nmos w=10u l=10u
.ends achrun_csa
"""

DECK = """achrun toy
xcsa vdd 0 in csa_out ib_csa achrun_csa
xstrip in sig 0 strip cdet={cdet}
.control
noise v(hold) iq dec 20 100 200meg 1
.endc
"""

# Output noise in V rms; x0 and x7 are the input device (3 uV and 4 uV, 5 uV together)
SUMMARY = """inoise_total = 1.0e-05
onoise_total = 1.3e-05
onoise_total_n.xcsa.x0.nsg13_lv_pmos = 3.0e-06
onoise_total_n.xcsa.x0.nsg13_lv_pmos_flicker = 0.0
onoise_total_n.xcsa.x0.nsg13_lv_pmos_flicker = 2.4e-06
onoise_total_n.xcsa.x0.nsg13_lv_pmos_idid = 1.8e-06
onoise_total_n.xcsa.x7.nsg13_lv_pmos = 4.0e-06
onoise_total_n.xcsa.x7.nsg13_lv_pmos_flicker = 3.2e-06
onoise_total_n.xcsa.x7.nsg13_lv_pmos_idid = 2.4e-06
onoise_total_n.xcsa.x3.nsg13_lv_nmos = 1.2e-05
onoise_total_n.xcsa.x9.nsg13_lv_nmos = 1.0e-09
onoise_total_n.xcsa.x11.nr1 = 1.0e-06
onoise_total_n.xcsa.x11.nr1_body thermal noise = 1.0e-06
onoise_total_n.xcsa.x12.nr1 = 1.0e-06
onoise_total_n.xcsa.x13.nr1 = 1.0e-06
onoise_total_d.xstrip.dleak = 2.0e-06
onoise_total_d.xstrip.dleak_id = 2.0e-06
onoise_total_rvth = 1.0e-07
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "achrun_csa.spice").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "noise.txt").write_text(SUMMARY)
    return tmp_path


def shares(run, summary="noise.txt", gain=2.0):
    lines = noise_shares.shares(run / summary, gain, run / "run.sp", run / "cells.spice",
                                run / "cells", floor_e=0.0)
    return dict(lines)


def test_extracted_devices_take_schematic_names(run):
    found = shares(run)
    # 5 uV at 2 uV/e is 2.5 e; the fold sink's 12 uV is 6 e
    assert found["csa_xm1_e"] == pytest.approx(2.5, abs=1e-9)
    assert found["csa_xm2_e"] == pytest.approx(6.0, abs=1e-9)
    assert found["csa_xm1_flicker_e"] == pytest.approx(2.0, abs=1e-9)
    assert found["csa_xm1_thermal_e"] == pytest.approx(1.5, abs=1e-9)


def test_resistor_chain_takes_the_chain_name(run):
    found = shares(run, gain=1e-3)
    # three sections of 1 uV each: sqrt(3) uV at 1e-3 uV/e
    assert found["csa_xrb1_e"] == pytest.approx(1000 * math.sqrt(3), rel=1e-9)
    assert found["csa_vbn_filter_e"] == pytest.approx(1000 * math.sqrt(3), rel=1e-9)
    assert found["unmatched_e"] == pytest.approx(1.0, rel=1e-9)


def test_blocks_and_total(run):
    found = shares(run)
    csa = math.sqrt(3.0**2 + 4.0**2 + 12.0**2 + 3 * 1.0**2 + 1e-3**2) / 2.0
    assert found["csa_e"] == pytest.approx(csa, rel=1e-9)
    assert found["strip_e"] == pytest.approx(1.0, rel=1e-9)
    assert found["bench_e"] == pytest.approx(0.05, rel=1e-9)
    assert found["summed_e"] == pytest.approx(math.sqrt(csa**2 + 1.0 + 0.05**2), rel=1e-9)
    # blocks come largest first
    names = [name for name in found if name in ("csa_e", "strip_e", "bench_e")]
    assert names == ["csa_e", "strip_e", "bench_e"]


def test_gain_divides_every_share(run):
    low, high = shares(run, gain=1.0), shares(run, gain=4.0)
    assert low["csa_xm2_e"] == pytest.approx(4 * high["csa_xm2_e"], rel=1e-9)


def test_missing_total_fails(run):
    (run / "bad.txt").write_text(SUMMARY.replace("onoise_total = 1.3e-05\n", ""))
    with pytest.raises(SharesError, match="onoise_total"):
        shares(run, "bad.txt")


def test_garbled_value_fails(run):
    (run / "bad.txt").write_text(SUMMARY.replace("= 1.2e-05", "= 1.2e-0x5"))
    with pytest.raises(SharesError, match="unreadable"):
        shares(run, "bad.txt")


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_bad_gain_fails(run, gain):
    with pytest.raises(SharesError, match="gain"):
        shares(run, gain=gain)


def test_spice_numbers():
    assert noise_shares.spice_number("0.128m") == pytest.approx(128e-6)
    assert noise_shares.spice_number("96e-6") == pytest.approx(96e-6)
    assert noise_shares.spice_number("2u") == pytest.approx(2e-6)
    with pytest.raises(SharesError):
        noise_shares.spice_number("2x")
