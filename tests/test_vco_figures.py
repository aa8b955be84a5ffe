# --------------------------------------------------------------------------------------------
# test_vco_figures: coverage, overlap and Kvco of the vco bench
# --------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco_post as vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    return vco.read_table(CASES / name)


# ---- known answers: three bands, worst overlap between bands 0 and 1
def test_coverage_known():
    assert vco.coverage(table("vco_two_worst_first.csv")) == pytest.approx((0.745, 1.340), abs=1e-12)


def test_overlap_known_worst_first():
    ov = vco.overlaps(table("vco_two_worst_first.csv"))
    assert ov == pytest.approx([100 * 0.066 / 0.252, 100 * 0.081 / 0.210], abs=1e-9)
    assert min(ov) == pytest.approx(26.190476, abs=1e-5)


def test_overlap_known_worst_last():
    ov = vco.overlaps(table("vco_two_worst_last.csv"))
    assert ov == pytest.approx([100 * 0.116 / 0.252, 100 * 0.056 / 0.210], abs=1e-9)
    assert min(ov) == pytest.approx(26.666667, abs=1e-5)


def test_kvco_value_and_sign():
    t = table("vco_two_worst_first.csv")
    assert vco.kvco(t, 0, vco.VMID) == pytest.approx(-0.40, abs=1e-9)
    assert vco.kvco(t, 1, vco.VHI) == pytest.approx(-0.32, abs=1e-9)
    assert vco.kvco(t, 1, vco.VLO) == pytest.approx(-0.40, abs=1e-9)
    assert vco.kvco(t, 2, vco.VLO) == pytest.approx(-0.30, abs=1e-9)


def test_in_use():
    assert vco.in_use(table("vco_two_worst_first.csv")) == [1, 2]
    assert vco.in_use(table("vco_two_worst_last.csv")) == [1, 2]


# ---- worst band picked in both orders
def test_spread_worst_first():
    t = table("vco_two_worst_first.csv")
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(100 * 0.08 / 0.36, abs=1e-6)
    assert vco.kvco_spread(t, [2, 1]) == pytest.approx(100 * 0.08 / 0.36, abs=1e-6)


def test_spread_worst_last():
    t = table("vco_two_worst_last.csv")
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(100 * 0.08 / 0.30, abs=1e-6)
    assert vco.kvco_spread(t, [2]) == pytest.approx(100 * 0.08 / 0.30, abs=1e-6)
    assert vco.kvco_spread(t, [1]) == pytest.approx(0.0, abs=1e-6)


def test_vmid_and_clamp():
    assert vco.vmid_range(table("vco_two_worst_first.csv")) == pytest.approx((0.850, 1.200), abs=1e-12)
    assert vco.vmid_range(table("vco_two_worst_last.csv")) == pytest.approx((0.825, 1.150), abs=1e-12)
    assert vco.at(table("vco_two_worst_first.csv"), 0, vco.VCLAMP) == pytest.approx(1.348, abs=1e-12)


def test_rising_kvco_is_a_large_spread():
    t = table("vco_rising_band.csv")
    assert vco.kvco(t, 2, vco.VHI) == pytest.approx(+0.30, abs=1e-9)
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(600.0, abs=1e-6)


# ---- bad inputs raise
@pytest.mark.parametrize("name", ["vco_bad_missing_level.csv", "vco_bad_garbled.csv",
                                  "vco_bad_band_gap.csv", "vco_bad_nan.csv",
                                  "vco_bad_no_header.csv", "vco_bad_duplicate.csv",
                                  "vco_bad_short_row.csv"])
def test_bad_table_raises(name):
    with pytest.raises(ValueError):
        table(name)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        table("vco_no_such_table.csv")


def test_no_band_in_use_raises():
    with pytest.raises(ValueError):
        vco.kvco_spread(table("vco_two_worst_first.csv"), [])


def test_band_not_tuning_raises():
    t = table("vco_two_worst_first.csv")
    t[1][vco.key(vco.VFAST)] = t[1][vco.key(vco.VSLOW)]
    with pytest.raises(ValueError):
        vco.overlaps(t)


# ---- band nearest 1 GHz at vmid, in both orders
def _vmid_table(fs):
    return {b: {vco.key(vco.VMID): f} for b, f in enumerate(fs)}


def test_nearest_1ghz_both_orders():
    assert vco.nearest_1ghz(_vmid_table([1.04, 0.97, 0.85])) == 1
    assert vco.nearest_1ghz(_vmid_table([0.97, 1.04, 0.85])) == 0
    assert vco.nearest_1ghz(_vmid_table([1.20, 1.10, 1.02])) == 2


# ---- the deck's files: band, vctrl (V), f (Hz); band, duty (%), power (mW)
def test_read_levels_known():
    rows = vco.read_levels(CASES / "vco_deck_tuning.dat")
    assert len(rows) == 24
    assert rows[0] == ("0", "1.100", "1.06000")
    assert ("1", "0.750", "1.00000") in rows          # Hz to GHz
    t = vco.check_table(rows)
    assert vco.kvco(t, 0, vco.VMID) == pytest.approx(-0.40, abs=1e-9)
    assert vco.kvco(t, 1, vco.VHI) == pytest.approx(-0.30, abs=1e-9)


def test_read_vmid_known():
    ex = vco.read_vmid(CASES / "vco_deck_vmid.dat", 2)
    assert ex == {0: pytest.approx((50.34, 4.094)), 1: pytest.approx((49.8, 3.95))}


@pytest.mark.parametrize("name", ["vco_deck_tuning_garbled.dat", "vco_deck_tuning_level.dat",
                                  "vco_deck_tuning_two_columns.dat"])
def test_read_levels_bad_raises(name):
    with pytest.raises(ValueError):
        vco.read_levels(CASES / name)


def test_read_vmid_short_raises():
    with pytest.raises(ValueError):
        vco.read_vmid(CASES / "vco_deck_vmid_short.dat", 2)
    with pytest.raises(ValueError):
        vco.read_vmid(CASES / "vco_deck_tuning.dat", 2)     # a band per level: twice


def test_deck_file_missing_raises():
    with pytest.raises(OSError):
        vco.read_levels(CASES / "vco_no_such_file.dat")
    with pytest.raises(OSError):
        vco.read_vmid(CASES / "vco_no_such_file.dat", 2)


# ---- whole post: 32 bands, each linear in vctrl
def _write_bands(run, nbands=32):
    rows, vmid = [], []
    for b in range(nbands):
        f0, k = 1.5 - 0.03 * b, 0.5 - 0.01 * b              # GHz at vmid, GHz/V
        for v in vco.LEVELS:
            rows.append(f" {b:.10e}  {v:.10e}  {(f0 - k * (v - vco.VMID)) * 1e9:.10e}\n")
        vmid.append(f" {b:.10e}  {50 + b / 100:.10e}  {4 - b / 100:.10e}\n")
    (run / "vco_tuning.dat").write_text("".join(rows))
    (run / "vco_vmid.dat").write_text("".join(vmid))
    # the deck's log: a clean run (main checks it first)
    (run / "run.log").write_text((CASES / "runlog" / "held.log").read_text())


def test_main_known(tmp_path, capsys):
    _write_bands(tmp_path)
    vco.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(out) == 3 + 32 * 4 + 5 + 2
    assert float(out["f_vmid_b00"]) == pytest.approx(1.5, abs=1e-9)
    assert float(out["kvco_vhi_b00"]) == pytest.approx(-0.5, abs=1e-9)
    assert float(out["vmid_min_ghz"]) == pytest.approx(1.5 - 0.93, abs=1e-9)
    assert float(out["fclamp_ghz"]) == pytest.approx(1.5 + 0.5 * 0.37, abs=1e-9)
    # band 17 sits at 0.99 GHz, nearest 1 GHz
    assert float(out["duty_pct"]) == pytest.approx(50.17, abs=1e-9)
    assert float(out["power_mw"]) == pytest.approx(3.83, abs=1e-9)
    with open(tmp_path / "tuning.csv") as fh:
        assert fh.readline().strip() == "band,vctrl,f_ghz"
        assert fh.readline().strip() == "0,1.100,1.32500"


def test_main_missing_band_raises(tmp_path):
    _write_bands(tmp_path, nbands=31)
    with pytest.raises(ValueError):
        vco.main(tmp_path)
