import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mismatch_budget", ROOT / "scripts" / "mismatch_budget.py")
mismatch_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_budget)

WEIGHTS = (0.23, 0.25)
SLOPES = (0.25, 0.10)


def synthetic(count=4000, bias=0.02, mirror=0.01, diode=2e-3, divider=0.5e-3, buffer=0.3e-3, seed=3):
    rng = np.random.default_rng(seed)
    ib = 0.7 * np.exp(bias * rng.standard_normal(count))
    i_n = 4 * ib * np.exp(mirror * rng.standard_normal(count))
    i_p = 12 * ib * np.exp(mirror * rng.standard_normal(count))
    vn = 1.04 + SLOPES[0] * np.log(i_n) + diode * rng.standard_normal(count)
    vp = 1.27 + SLOPES[1] * np.log(i_p) + diode * rng.standard_normal(count)
    vc = WEIGHTS[0] * vn + WEIGHTS[1] * vp + divider * rng.standard_normal(count)
    vref = vc + buffer * rng.standard_normal(count)
    return {"vref": vref, "vn": vn, "vp": vp, "vc": vc, "ib_ua": ib, "in_ua": i_n, "ip_ua": i_p}


def expected(bias=0.02, mirror=0.01, diode=2e-3, divider=0.5e-3, buffer=0.3e-3):
    a, b = WEIGHTS
    s_n, s_p = SLOPES
    return {
        "bias current": (a * s_n + b * s_p) * bias,
        "mirror units": np.hypot(a * s_n, b * s_p) * mirror,
        "diodes": np.hypot(a, b) * diode,
        "divider": divider,
        "buffer": buffer,
    }


def test_known_contributors_are_recovered():
    sigmas, total = mismatch_budget.budget(synthetic())
    for name, value in expected().items():
        assert sigmas[name] == pytest.approx(value, rel=0.08), name
    assert total == pytest.approx(np.sqrt(sum(v * v for v in sigmas.values())), rel=0.05)


@pytest.mark.parametrize("bias, mirror", [(0.04, 0.01), (0.01, 0.04)])
def test_bias_and_mirror_are_told_apart_in_both_orders(bias, mirror):
    sigmas, _ = mismatch_budget.budget(synthetic(bias=bias, mirror=mirror))
    reference = expected(bias=bias, mirror=mirror)
    assert sigmas["bias current"] == pytest.approx(reference["bias current"], rel=0.08)
    assert sigmas["mirror units"] == pytest.approx(reference["mirror units"], rel=0.08)


def test_doubled_buffer_offset_doubles_its_share():
    single = mismatch_budget.budget(synthetic(buffer=0.3e-3))[0]["buffer"]
    double = mismatch_budget.budget(synthetic(buffer=0.6e-3))[0]["buffer"]
    assert double == pytest.approx(2 * single, rel=0.05)


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "sample_1"
    run.mkdir()
    (run / "run.log").write_text("vref_v = 0.55\nvn_v = 1.0\n")
    with pytest.raises(ValueError, match="no vp_v"):
        mismatch_budget.read_samples([run] * 3)


def test_garbled_current_fails(tmp_path):
    runs = []
    for index, current in enumerate(["0.7", "0.7", "-0.7"]):
        run = tmp_path / f"sample_{index}"
        run.mkdir()
        lines = ["vref_v = 0.55", "vn_v = 1.0", "vp_v = 1.2", "vc_v = 0.55", f"ib_ua = {current}", "in_ua = 2.8", "ip_ua = 8.4"]
        (run / "run.log").write_text("\n".join(lines) + "\n")
        runs.append(run)
    with pytest.raises(ValueError, match="non-positive"):
        mismatch_budget.read_samples(runs)
