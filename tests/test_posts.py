import importlib.util
import re

import pytest

from cases.butterflies import hold_cases, write_cases
from conftest import HERE

BENCHES = HERE.parent / "benches"


def post(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ascii_raw(plots):
    """An ngspice ASCII raw file of (plotname, {vector: values}) plots."""
    text = []
    for plotname, vectors in plots:
        names = list(vectors)
        points = len(vectors[names[0]])
        text += ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
        text += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        text.append("Values:")
        for point in range(points):
            text.append(f" {point}\t" + "\n\t".join(f"{vectors[name][point]:.15e}" for name in names))
            text.append("")
    return "\n".join(text) + "\n"


def sweeps(condition, case):
    """The two DC plots that the decks write for one butterfly."""
    return [
        ("DC transfer characteristic", {"v(v-sweep)": case.q, f"v({condition}_qsweep_q)": case.q,
                                        f"v({condition}_qsweep_qb)": case.qb_of_q}),
        ("DC transfer characteristic", {"v(v-sweep)": case.qb, f"v({condition}_qbsweep_q)": case.q_of_qb,
                                        f"v({condition}_qbsweep_qb)": case.qb}),
    ]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


STEPS, MIRRORED, RAMPS = hold_cases()[0], hold_cases()[1], hold_cases()[2]
PASSING = write_cases()[0][0]


@pytest.mark.parametrize("worst", ["precharged", "wbl_low", "wblb_low"])
def test_snm_post(tmp_path, monkeypatch, capsys, worst):
    """The half-select figure is the worst condition's smaller lobe wherever that condition stands, and the
    retention sweep gives its own figure."""
    others = iter([RAMPS, MIRRORED])
    plots = [("Operating Point", {"v(vddc)": [0.35]})] + sweeps("hold", STEPS)
    for condition in ("precharged", "wbl_low", "wblb_low"):
        plots += sweeps(condition, PASSING if condition == worst else next(others))
    plots += sweeps("retention", RAMPS)
    (tmp_path / "snm.raw").write_text(ascii_raw(plots))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post("snm_post").main()
    found = figures(capsys.readouterr().out)
    assert found["hold_snm_mv"] == pytest.approx(300, abs=1)
    assert found["retention_snm_mv"] == pytest.approx(270, abs=1)
    assert found[f"hs_{worst}_mv"] == pytest.approx(-50, abs=1)
    assert found["hs_snm_mv"] == pytest.approx(-50, abs=1)
    assert min(found[f"hs_{condition}_mv"] for condition in ("precharged", "wbl_low", "wblb_low") if condition != worst) > 200


def wm_plots(case, vddc=0.6):
    """The one write sweep as the deck writes it: Q forced first, then QB, with the VDDC16 level."""
    forced_q, forced_qb = len(case.q), len(case.qb)
    vectors = {"v(v-sweep)": list(range(forced_q + forced_qb)),
               "v(write_q)": list(case.q) + list(case.q_of_qb),
               "v(write_qb)": list(case.qb_of_q) + list(case.qb),
               "write_qb_forced": [0] * forced_q + [1] * forced_qb}
    if vddc is not None:
        vectors["v(butterfly_vddc)"] = [vddc] * (forced_q + forced_qb)
    return [("DC transfer characteristic", vectors)]


@pytest.mark.parametrize("case, written, margin", [item for item in write_cases() if item[1] == 0], ids=["passes", "fails"])
def test_wm_post(tmp_path, monkeypatch, capsys, case, written, margin):
    (tmp_path / "wm.raw").write_text(ascii_raw(wm_plots(case)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post("wm_post").main()
    output = capsys.readouterr().out
    assert figures(output)["wm_mv"] == pytest.approx(margin * 1e3, abs=1)
    assert re.search(r"(?m)^note: .* 600 mV", output) and "=" not in output.split("note:")[1]


def test_wm_post_without_the_vddc_level(tmp_path, monkeypatch):
    (tmp_path / "wm.raw").write_text(ascii_raw(wm_plots(PASSING, vddc=None)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError, match="butterfly_vddc"):
        post("wm_post").main()


def test_wm_post_with_two_sweeps(tmp_path, monkeypatch):
    (tmp_path / "wm.raw").write_text(ascii_raw(wm_plots(PASSING) * 2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="2 sweeps"):
        post("wm_post").main()


def test_wm_post_with_one_curve(tmp_path, monkeypatch):
    """A sweep that never forces QB gives no second curve, and no figure."""
    (plotname, vectors), = wm_plots(PASSING)
    vectors["write_qb_forced"] = [0] * len(vectors["write_qb_forced"])
    (tmp_path / "wm.raw").write_text(ascii_raw([(plotname, vectors)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match="first part"):
        post("wm_post").main()


@pytest.mark.parametrize("name, raw", [("snm_post", "snm.raw"), ("wm_post", "wm.raw")])
def test_posts_without_a_run(tmp_path, monkeypatch, name, raw):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception, match=raw):
        post(name).main()
