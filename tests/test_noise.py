import pytest

from measure import MeasureError, noise
from tests import postrun
from tests.postrun import ROOT, figures

CASE = ROOT / "tests" / "cases" / "noise_contributions.txt"


def vectors():
    return noise.read(CASE)


def test_shares_of_known_contributions():
    shares = noise.contributions(vectors())
    assert shares == pytest.approx({"xdut.xlna.xota.xmpp": 0.36, "xdut.xbias.xr1": 0.64, "xbench.rsupply": 0.0})


@pytest.mark.parametrize("first, second", [(3e-7, 4e-7), (4e-7, 3e-7)])
def test_largest_first_in_both_orders(first, second):
    given = vectors()
    given["onoise_n.xdut.xlna.xota.xmpp.nsg13_lv_pmos"] = [first]
    given["onoise_n.xdut.xbias.xr1.nr1"] = [second]
    ranked = noise.largest(noise.contributions(given), count=2)
    assert ranked[0][1] == pytest.approx(0.64) and ranked[1][1] == pytest.approx(0.36)
    assert ranked[0][0] == ("xdut.xbias.xr1" if second > first else "xdut.xlna.xota.xmpp")


def test_contributions_must_add_up():
    given = vectors()
    given["onoise_spectrum"] = [2.5e-7]
    with pytest.raises(MeasureError, match="add up to 4.000"):
        noise.contributions(given)


def test_bad_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.read(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text(CASE.read_text().replace(" = 4.0000000000e-07\n", " = four\n", 1))
    with pytest.raises(MeasureError, match="line 7"):
        noise.read(tmp_path / "garbled.txt")
    (tmp_path / "no_total.txt").write_text(CASE.read_text().replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        noise.read(tmp_path / "no_total.txt")


def test_post_noise_prints_largest(tmp_path):
    (tmp_path / "contributions.txt").write_text(CASE.read_text())
    result = postrun.run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"share_xdut_xbias_xr1_pct": 64.0, "share_xdut_xlna_xota_xmpp_pct": 36.0,
                                    "share_xbench_rsupply_pct": 0.0, "node_error_mv": 0.3})
    assert list(values)[0] == "share_xdut_xbias_xr1_pct"


def test_post_noise_refuses_missing_file(tmp_path):
    postrun.assert_refused(postrun.run_post("post_noise.py", tmp_path), "contributions.txt")
