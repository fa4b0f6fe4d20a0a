"""Tests of the Verilog-A receiver model and its bench."""

import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from cdflow import FlowError
from cdflow import model as M
from cdflow.records import EXAMPLE_LINE, Runner
from cdflow.spice import read_wrdata
from cdflow.twotone import tone_amplitudes, dbm, iip3_dbm


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi")
    for m in ("lna", "mixer", "ifbuf"):
        subprocess.run(["openvaf", str(ROOT / "model" / f"{m}.va"), "-o", str(out / f"{m}.osdi")],
                       check=True, capture_output=True)
    return out


def ngspice(tmp_path, text):
    deck = tmp_path / "t.sp"
    deck.write_text(text)
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "rror" not in res.stdout.replace("OSDI(debug)", ""), res.stdout
    return res.stdout


def lna_from_s(s11, s21, s22, f0=26e9):
    zin = 50 * (1 + s11) / (1 - s11)
    zout = 50 * (1 + s22) / (1 - s22)
    av = abs(s21) * abs(zin + 50) * abs(zout + 50) / (2 * 50 * abs(zin))
    return {"f0": f0, "rin": zin.real, "xin": zin.imag, "rout": zout.real, "xout": zout.imag,
            "av": av, "a3": 0.0, "en": 0.0}


@pytest.mark.parametrize("s11,s22", [(0.1 - 0.2j, 0.05 + 0.3j), (-0.3 + 0.1j, 0.2 - 0.25j)])
def test_lna_model_gives_back_its_s_parameters(tmp_path, osdi, s11, s22):
    s21 = 4.0 * np.exp(1j * 0.7)
    p = lna_from_s(s11, s21, s22)
    ngspice(tmp_path, f"""lna model s-parameters
.model mlna ikamix_lna ({M.model_line(p)})
Vn src 0 dc 0 ac 1
Rs src in 50
Vo ld 0 dc 0 ac 0
Rl out ld 50
N1 in out 0 mlna
.control
pre_osdi {osdi}/lna.osdi
ac lin 1 26e9 26e9
let s11 = 2*v(in)-1
let s21 = 2*v(out)
alter vn acmag=0
alter vo acmag=1
ac lin 1 26e9 26e9
let s22 = 2*v(out)-1
let s11 = ac1.s11
let s21 = ac1.s21
wrdata s.txt s11 s21 s22
.endc
.end
""")
    d = read_wrdata(tmp_path / "s.txt", ncols=9)[0]
    got11, got21, got22 = d[1] + 1j * d[2], d[4] + 1j * d[5], d[7] + 1j * d[8]
    assert abs(got11 - s11) < 1e-6
    assert abs(got22 - s22) < 1e-6
    assert abs(abs(got21) - abs(s21)) < 1e-6 * abs(s21)


def test_lna_model_cubic_term_gives_its_iip3(tmp_path, osdi):
    # a3 = -(4/3)/A^2 puts the IIP3 at a tone amplitude A at the (matched) input port
    a_iip3 = 0.2                                   # V at the port: 50 ohm source EMF 0.4 V
    p = lna_from_s(0.0, 5.0, 0.0)
    p["a3"] = -(4.0 / 3.0) / a_iip3 ** 2
    a = M.emf(-25.0)                               # IM3 at -52 dBc: well above the DFT's floor
    ngspice(tmp_path, f"""lna model two-tone
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.model mlna ikamix_lna ({M.model_line(p)})
V1 s1 0 dc 0 sin(0 {a} 26.0e9)
V2 src s1 dc 0 sin(0 {a} 26.2e9)
Rs src in 50
Rl out 0 50
N1 in out 0 mlna
.control
pre_osdi {osdi}/lna.osdi
tran 0.25p 7n 1.99n 0.25p
wrdata tt.txt v(out)
.endc
.end
""")
    d = read_wrdata(tmp_path / "tt.txt", ncols=2)
    y1a, y1b, y3a, y3b = M.two_tone(d[:, 0], d[:, 1], 26.0e9, 26.2e9)
    got = iip3_dbm(-25.0, dbm((y1a + y1b) / 2, 50), dbm(max(y3a, y3b), 50))
    # a matched port sees half the EMF: the source of EMF 2A has available power (2A)^2/(8*50)
    want = dbm(a_iip3, 50)
    # at -25 dBm the cubic term also compresses the tones themselves by 0.2 dB: 0.1 dB of IIP3
    assert abs(got - want) < 0.2


def test_cubic_from_two_tone_reads_a_known_cubic():
    a_in, a1, a3 = 0.05, 3.0, -20.0
    y1 = a1 * a_in                                 # small-signal fundamental
    y3 = 0.75 * abs(a1 * a3) * a_in ** 3           # IM3 of a tone pair of amplitude a_in each
    assert M.cubic_from_two_tone(a_in, y1, y3) == pytest.approx(a3, rel=1e-12)
    with pytest.raises(FlowError):
        M.cubic_from_two_tone(a_in, y1, 0.0)


def test_mixer_model_conversion_of_a_hard_switched_pair(tmp_path, osdi):
    # a large LO drive makes tanh a square wave: the IF tone of the open-circuit output is 2/pi of
    # am * v(rf port); with the buffer as a unity-gain, 0 ohm, high-impedance stage and the IF
    # load 50 ohm a side, the load sees it through rif = 50 ohm a side: half of it.
    mix = {"f0": 26e9, "rin": 50.0, "xin": 0.0, "vk": 0.0517, "am": 2.0, "a3": 0.0, "fif": 4e9,
           "rif": 50.0, "xif": 0.0, "en": 0.0}
    buf = {"fif": 4e9, "rin": 1e9, "cin": 0.0, "ab": 1.0, "a3": 0.0, "rout": 0.1, "isink": 1.0, "en": 0.0}
    a = M.emf(-40.0)
    ngspice(tmp_path, f"""mixer model conversion
.model mmix ikamix_mixer ({M.model_line(mix)})
.model mbuf ikamix_ifbuf ({M.model_line(buf)})
Vr src 0 dc 0 sin(0 {a} 26e9)
Rs src rf 50
Vlop lop 0 dc 0 sin(0 3 22e9)
Vlon lon 0 dc 0 sin(0 -3 22e9)
N1 rf lop lon mp mn 0 mmix
Rmp mp 0 1e12
Rmn mn 0 1e12
N2 mp mn op on 0 mbuf
Rop op 0 50
Ron on 0 50
.control
pre_osdi {osdi}/mixer.osdi
pre_osdi {osdi}/ifbuf.osdi
tran 0.5p 3n 1.99n 0.5p
wrdata m.txt v(op,on)
.endc
.end
""")
    d = read_wrdata(tmp_path / "m.txt", ncols=2)
    got = tone_amplitudes(d[:, 0], d[:, 1], [4e9])[0]
    v_rf = a / 2                                    # matched port
    # the switch drive is 6 V across 2 x rlo behind 0.3 pF: about 4.5 V at the bases, vk 52 mV
    want = 2.0 * v_rf * (2 / math.pi)              # open-circuit differential IF amplitude
    assert got == pytest.approx(want, rel=0.02)


BUF_4G = {"fif": 4e9, "rin": 1e4, "cin": 0.0, "ab": 1.0, "a3": 0.0, "rout": 11.0, "isink": 4e-3, "en": 0.0}


def run_buffer(tmp_path, osdi, amplitude, tran, save):
    """The buffer module driven differentially at 4 GHz into 50 ohm a side; its record."""
    ngspice(tmp_path, f"""buffer into 50 ohm a side
.model mbuf ikamix_ifbuf ({M.model_line(BUF_4G)})
Vp inp 0 dc 0 sin(0 {amplitude} 4e9)
Vn inn 0 dc 0 sin(0 {-amplitude} 4e9)
N1 inp inn op on 0 mbuf
Rop op 0 50
Ron on 0 50
.control
pre_osdi {osdi}/ifbuf.osdi
tran {tran}
wrdata b.txt {save}
.endc
.end
""")
    return read_wrdata(tmp_path / "b.txt", ncols=2 * len(save.split()))


def test_buffer_pulls_its_output_down_by_at_most_its_sink_current(tmp_path, osdi):
    # 2 V of differential drive into 50 ohm a side: unlimited, each side would swing +-1 V; the
    # followers sink at most 4 mA, so no side falls below -0.2 V, while the other side still rises
    d = run_buffer(tmp_path, osdi, 1.0, "1p 1n 0 1p", "v(op) v(on)")
    for v in (d[:, 1], d[:, 3]):
        assert v.min() > -0.2 - 1e-3
        assert v.min() < -0.19
        assert v.max() > 0.6


def test_buffer_small_signal_gain_is_kept_by_the_limit(tmp_path, osdi):
    # at 10 mV the junction is linear: ab*v into 50 ohm behind rout, on each side half of it
    d = run_buffer(tmp_path, osdi, 5e-3, "0.5p 2n 1n 0.5p", "v(op,on)")
    got = tone_amplitudes(d[:, 0], d[:, 1], [4e9])[0]
    assert got == pytest.approx(0.01 * 50 / 61, rel=2e-3)


def test_noise_estimate_of_a_noiseless_flat_mixer_is_two_sidebands():
    lna = {"26": {"f": 1.5, "s21_db": 15.0}, "18": {"f": 3.0, "s21_db": 5.0}}
    mix = {"26": {"gm_steer": 0.02, "f_steer": 1.0, "nbal_if": 0.0, "zdd_if": 200.0, "zdd_if_re": 0.0},
           "18": {"gm_steer": 0.02, "f_steer": 1.0}}
    ne = M.noise_estimate(lna, mix, {"vlo_v": 0.5}, 27.0)
    assert ne["f_mix_db"] == pytest.approx(10 * math.log10(2.0))
    assert ne["term_mixer"] == pytest.approx(0.0)
    assert ne["term_image"] == pytest.approx(10 ** (-1.0) * 3.0)
    assert ne["nf_db"] == pytest.approx(10 * math.log10(1.5 + 0.3))


def test_noise_estimate_carries_the_mixer_gain_at_the_image():
    # r18 = (30/20)^2 = 2.25, F_mix = 2.0 + 2.25*1.5 = 5.375 (no IF noise), G18/G26 = 0.1:
    # F_rx = 1.5 + 2.25*0.1*3.0 + (5.375 - 1 - 2.25)/31.623 = 1.5 + 0.675 + 0.0672 = 2.2422, 3.507 dB
    lna = {"26": {"f": 1.5, "s21_db": 15.0}, "18": {"f": 3.0, "s21_db": 5.0}}
    mix = {"26": {"gm_steer": 0.02, "f_steer": 2.0, "nbal_if": 0.0, "zdd_if": 200.0, "zdd_if_re": 0.0},
           "18": {"gm_steer": 0.03, "f_steer": 1.5}}
    ne = M.noise_estimate(lna, mix, {"vlo_v": 0.5}, 27.0)
    assert ne["r18"] == pytest.approx(2.25)
    assert ne["term_image"] == pytest.approx(0.675)
    assert ne["term_mixer"] == pytest.approx(0.0672, abs=1e-4)
    assert ne["nf_db"] == pytest.approx(3.507, abs=1e-3)


NETLIST = """* cells
.subckt other a b vss
XCLOP a b cap_cmim w=20u l=20u
.ends other
.subckt mixer rf lop lon ifp ifn vcc vss imix
XCLOP lop bp cap_cmim w=14u l=14u
XRLOP vblo bp vss rppd w=4u
+ l=0.8u
.ends mixer
"""


def test_lo_parts_are_found_in_the_mixer_alone():
    assert M.netlist_device(NETLIST, "mixer", "XCLOP") == (["lop", "bp"], "cap_cmim", ["w=14u", "l=14u"])
    assert M.netlist_device(NETLIST, "mixer", "xrlop") == (["vblo", "bp", "vss"], "rppd", ["w=4u", "l=0.8u"])
    with pytest.raises(FlowError):
        M.netlist_device(NETLIST, "mixer", "XCLON")
    with pytest.raises(FlowError):
        M.netlist_device(NETLIST.replace(".ends other", "XRLOP vblo bp vss rppd w=4u l=1u\n.ends other")
                         .replace("subckt other", "subckt mixer"), "mixer", "XRLOP")


def test_mixer_gain_by_its_equation():
    # 36 mS into 250 ohm: an open IF voltage of 0.036*250/pi = 2.865 V per volt of RF, which the
    # module gives as am*2/pi
    am = M.am_by_equation(0.036, 250.0)
    assert am == pytest.approx(4.5)
    assert am * 2 / math.pi == pytest.approx(0.036 * 250.0 / math.pi)


def test_a_doubled_mixer_gain_moves_cg_err_by_6_db(tmp_path, osdi):
    # the transistors' figures stand in as the model's own with the right cards; doubling the
    # mixer's gain must then show as 20*log10(2) in cg_err_db at each frequency
    m = M.ModelRuns(Runner(ROOT, tmp_path, osdi))
    params = {}
    for f, fif in ((24e9, 2e9), (26e9, 4e9)):
        lna = lna_from_s(0.1 - 0.1j, 4.0, 0.1 + 0.05j, f0=f)
        mix = {"f0": f, "rin": 48.0, "xin": -2.0, "rlo": 69.0, "clo": 0.3e-12, "vk": 0.0517, "am": 4.5,
               "a3": 0.0, "fif": fif, "rif": 150.0, "xif": 40.0, "en": 0.0}
        buf = {"fif": fif, "rin": 1.3e4, "cin": 28e-15, "ab": 1.0, "a3": 0.0, "rout": 11.0, "en": 0.0}
        params[f"{f / 1e9:g}"] = {"lna": lna, "mixer": mix, "ifbuf": buf}
    cg_tr = M.cascade_cg(m, params)
    assert M.cg_errors(cg_tr, cg_tr) == {"24": 0.0, "26": 0.0}
    wrong = {k: dict(p, mixer=dict(p["mixer"], am=2 * p["mixer"]["am"])) for k, p in params.items()}
    err = M.cg_errors(M.cascade_cg(m, wrong), cg_tr)
    for key in ("24", "26"):
        assert err[key] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_example_deck_runs_with_the_committed_tt_cards(tmp_path, osdi):
    # model/example.sp with model/ikamix_tt.lib (written by `make records`) as a user would run it:
    # from the model folder, with the compiled modules in ../build/model/
    work = tmp_path / "model"
    work.mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "model").symlink_to(osdi)
    for name in ("example.sp", "ikamix_tt.lib"):
        (work / name).write_text((ROOT / "model" / name).read_text())
    out = ngspice(work, (work / "example.sp").read_text())
    line = [ln for ln in out.splitlines() if ln.startswith("conversion gain")]
    assert line, out
    words = line[0].split()
    cg, iip3 = float(words[2]), float(words[5])
    # the figures that `make records` wrote beside the cards, from its own sweep on m_rx.sp
    written = [ln for ln in (work / "ikamix_tt.lib").read_text().splitlines() if ln.startswith(EXAMPLE_LINE)]
    assert len(written) == 1
    words = written[0][len(EXAMPLE_LINE):].replace(",", " ").split()
    assert cg == pytest.approx(float(words[2]), abs=0.1)
    assert iip3 == pytest.approx(float(words[5]), abs=0.1)


def test_noise_estimate_counts_the_if_load_at_every_phase_and_the_pair_in_its_window():
    # balance noise that is the load's own Nyquist noise alone leaves no switching term; the load
    # term is its noise over the converted source noise, whatever the LO window
    lna = {"26": {"f": 1.5, "s21_db": 15.0}, "18": {"f": 3.0, "s21_db": 5.0}}
    k, t_k = 1.380649e-23, 300.15
    n_load = 4 * k * t_k * 150.0
    mix = {"26": {"gm_steer": 0.02, "f_steer": 1.0, "nbal_if": math.sqrt(n_load), "zdd_if": 200.0,
                  "zdd_if_re": 150.0},
           "18": {"gm_steer": 0.02, "f_steer": 1.0}}
    ref = (1 / math.pi) ** 2 * 0.02 ** 2 * 200.0 ** 2 * 4 * k * 290.0 * 50.0
    for vlo in (0.3, 0.6):
        ne = M.noise_estimate(lna, mix, {"vlo_v": vlo}, 27.0)
        assert ne["f_mix_switching"] == pytest.approx(0.0, abs=1e-12)
        assert ne["f_mix_if_load"] == pytest.approx(n_load / ref)
    # the buffer's input noise adds at every phase too
    ne = M.noise_estimate(lna, mix, {"vlo_v": 0.5}, 27.0, buf_en=1e-9)
    assert ne["f_mix_if_buffer"] == pytest.approx(1e-18 / ref)
    # balance noise under the load's own is refused
    mix["26"]["nbal_if"] = 0.5 * math.sqrt(n_load)
    with pytest.raises(FlowError):
        M.noise_estimate(lna, mix, {"vlo_v": 0.5}, 27.0)

