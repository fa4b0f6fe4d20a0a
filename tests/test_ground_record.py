"""Common ground inductance record (tools/ground_record.py)"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import ground_record  # noqa: E402

LINE = ("lna fast_cold lgnd=20p: ic_lna1_ma=4.2144, ic_lna2_ma=4.659, s11_max_db=-14.307, "
        "flat_db=0.83277, mu_min=1.0882, mu_min_ghz=6.8, mu_min_150=1.0421, mu_min_150_ghz=97.5, "
        "min_re_zin_ohm=2.25, min_re_zin_ghz=3.2, gain_db=13.423, s22_26_db=-17.037, nf_max_db=2.47")


def row(mu=1.2, mu150=1.1, re=3.0):
    return {"mu_min": mu, "mu_min_ghz": 5.0, "mu_min_150": mu150, "mu_min_150_ghz": 90.0,
            "min_re_zin_ohm": re, "min_re_zin_ghz": 3.0, "s11_max_db": -15.0, "gain_db": 14.0}


def test_summary_line_read():
    figures = ground_record.read_log("row x\n" + LINE + "\nrow y, met\n", "fast_cold", 20)
    print("read:", figures)
    assert figures["mu_min"] == 1.0882 and figures["mu_min_ghz"] == 6.8
    assert figures["min_re_zin_ohm"] == 2.25 and figures["gain_db"] == 13.423
    assert set(figures) == set(ground_record.FIGURES)


def test_other_case_or_missing_figure_refused():
    with pytest.raises(ground_record.RecordError, match="0 summary lines"):
        ground_record.read_log(LINE, "fast_cold", 30)
    with pytest.raises(ground_record.RecordError, match="no min_re_zin_ohm"):
        ground_record.read_log(LINE.replace("min_re_zin_ohm=2.25, ", ""), "fast_cold", 20)
    with pytest.raises(ground_record.RecordError, match="unreadable"):
        ground_record.read_log(LINE.replace("mu_min=1.0882", "mu_min=nan?"), "fast_cold", 20)
    with pytest.raises(ground_record.RecordError, match="2 summary lines"):
        ground_record.read_log(LINE + "\n" + LINE, "fast_cold", 20)


def test_largest_stable_stops_at_the_first_failure():
    corners, levels = ("tt", "fast_cold"), (0, 10, 20, 30)
    rows = {(c, l): row() for c in corners for l in levels}
    assert ground_record.largest_stable(rows, corners, levels) == 30
    rows[("fast_cold", 20)] = row(mu=0.98)
    assert ground_record.largest_stable(rows, corners, levels) == 10
    rows[("fast_cold", 20)] = row()
    rows[("tt", 20)] = row(re=-0.1)
    assert ground_record.largest_stable(rows, corners, levels) == 10
    rows[("tt", 20)] = row()
    rows[("tt", 0)] = row(mu150=0.99)
    assert ground_record.largest_stable(rows, corners, levels) is None


def test_table_names_its_run_and_its_answer():
    corners, levels = ("tt",), (0, 10)
    rows = {("tt", 0): row(), ("tt", 10): row(mu=0.5)}
    text, best = ground_record.table(rows, corners, levels, "abc1234")
    print(text)
    assert best == 0
    assert "at commit abc1234" in text and "largest_stable_lgnd_ph = 0" in text
    assert text.splitlines()[-1].startswith("tt,10,0.5,") and text.endswith("no\n")


def test_post_figures_read_and_missing_refused():
    text = "\n".join(f"{name} = {k + 0.5}" for k, name in enumerate(ground_record.FIGURES))
    figures = ground_record.read_post("ngspice noise\n" + text + "\n", "tt 0 pH")
    print("post:", figures)
    assert figures["mu_min"] == 0.5 and figures["gain_db"] == len(ground_record.FIGURES) - 0.5
    with pytest.raises(ground_record.RecordError, match="no gain_db"):
        ground_record.read_post(text.replace("gain_db", "gain"), "tt 0 pH")
    with pytest.raises(ground_record.RecordError, match="unreadable"):
        ground_record.read_post(text.replace("mu_min = 0.5", "mu_min = nan?"), "tt 0 pH")
