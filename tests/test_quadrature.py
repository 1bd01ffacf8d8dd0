# =============================================================================
# test_quadrature.py  known answers for the quad bench's figures
# =============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from whelm import measure, quadrature


@pytest.fixture
def final_run(simulate, tmp_path):
    """Folder holding a case's raw file as quad.raw and, if named, a search record."""

    def make(case, record="quad_search.txt", raw=quadrature.RAW_FILE):
        simulate(case).rename(tmp_path / raw)
        if record is not None:
            shutil.copy(CASES / record, tmp_path / quadrature.SEARCH_FILE)
        return tmp_path

    return make


def run(folder, capsys, argv=None):
    status = quadrature.main(argv or ["quadrature", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err


def run_armed(records, capsys):
    return run(None, capsys, ["quadrature", "armed", str(records)])


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_known_pair_inside_window(final_run, capsys):
    status, figures, err = run(final_run("quad_known"), capsys)
    assert status == 0, err
    assert figures["f_ghz"] == pytest.approx(1.897, rel=1e-6)
    assert figures["iq_phase_deg"] == pytest.approx(88.0, abs=0.02)
    assert figures["lo_amp_v"] == pytest.approx(0.45, rel=1e-3)

    # by hand: A = 0.9, 2 A sin 88 = 1.798904, so wanted 3.608904 and image 0.011096
    assert figures["amp_ratio_db"] == pytest.approx(-0.915, abs=0.005)
    assert figures["irr_db"] == pytest.approx(10 * math.log10(3.608904 / 0.011096), abs=0.02)
    assert figures["irr_db"] == pytest.approx(25.12, abs=0.02)

    # 12 mV of third harmonic on 0.4 V at the follower outputs
    assert figures["h3_filter_in_db"] == pytest.approx(20 * math.log10(0.03), abs=0.02)

    # bypass through 0.9 V at 30.05 ns, half of the 1.8 V supply
    assert figures["release_ns"] == pytest.approx(30.05, abs=0.01)

    assert figures["code"] == 4
    assert figures["vtune_v"] == pytest.approx(1.234)
    assert figures["f_nominal_ghz"] == pytest.approx(1.89355)
    assert figures["search_steps"] == 2


@pytest.mark.parametrize("case", ["quad_off_high", "quad_off_low"])
def test_off_frequency_fails_with_no_figure(final_run, capsys, case):
    status, figures, err = run(final_run(case), capsys)
    assert status != 0
    assert figures == {}
    assert "MHz from 1.895 GHz" in err


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_search_record_fails(final_run, capsys):
    status, figures, err = run(final_run("quad_known", record=None), capsys)
    assert status != 0 and figures == {}
    assert "no search record" in err


@pytest.mark.parametrize("record, says", [
    ("quad_search_garbled.txt", "unparsed line"),
    ("quad_search_failed.txt", "no_code"),
    ("quad_search_late.txt", "before the search settled"),
])
def test_bad_search_record_fails(final_run, capsys, record, says):
    status, figures, err = run(final_run("quad_known", record=record), capsys)
    assert status != 0 and figures == {}
    assert says in err


def test_window_before_release_fails(final_run, capsys):
    # released at 44.05 ns, so the window of the last ten cycles opens 4.7 ns
    # before release plus guard
    status, figures, err = run(final_run("quad_release_late"), capsys)
    assert status != 0 and figures == {}
    assert "before the bypass release" in err


def test_settled_after_the_run_fails(final_run, capsys):
    folder = final_run("quad_known")
    record = folder / quadrature.SEARCH_FILE
    record.write_text(record.read_text().replace("final_start_ns = 40", "final_start_ns = 48"))
    status, figures, err = run(folder, capsys)
    assert status != 0 and figures == {}


def test_missing_raw_fails(tmp_path, capsys):
    shutil.copy(CASES / "quad_search.txt", tmp_path / quadrature.SEARCH_FILE)
    status, figures, err = run(tmp_path, capsys)
    assert status != 0 and figures == {}
    assert "no such raw file" in err


def test_garbled_raw_fails(tmp_path, capsys):
    shutil.copy(CASES / "quad_search.txt", tmp_path / quadrature.SEARCH_FILE)
    shutil.copy(CASES / "quad_garbled_raw.txt", tmp_path / quadrature.RAW_FILE)
    status, figures, err = run(tmp_path, capsys)
    assert status != 0 and figures == {}


REST = "f_nominal_mhz = 1894.6\nsearch_steps = 1\nfinal_start_ns = 17.0\n"


@pytest.mark.parametrize("text", [
    "code = 8\nvtune_v = 1.0\n" + REST,
    "code = 3.5\nvtune_v = 1.0\n" + REST,
    "code = 3\nvtune_v = 1.7\n" + REST,
    "code = 3\n" + REST,
    "vtune_v = 1.0\n" + REST,
    "code 3\nvtune_v = 1.0\n" + REST,
    "code = 3\nvtune_v = 1.0\nf_nominal_mhz = 1894.6\nsearch_steps = 1\n",
    "code = 3\nvtune_v = 1.0\nf_nominal_mhz = 1894.6\nfinal_start_ns = 17.0\n",
    "code = 3\nvtune_v = 1.0\nsearch_steps = 1\nfinal_start_ns = 17.0\n",
    "code = 3\nvtune_v = 1.0\nf_nominal_mhz = 1894.6\nsearch_steps = 1.5\nfinal_start_ns = 17.0\n",
    "code = 3\nvtune_v = 1.0\nf_nominal_mhz = 1894.6\nsearch_steps = -1\nfinal_start_ns = 17.0\n",
    "code = 3\nvtune_v = 1.0\nf_nominal_mhz = 1894.6\nsearch_steps = 1\nfinal_start_ns = 0\n",
])
def test_search_record_checks(tmp_path, text):
    path = tmp_path / quadrature.SEARCH_FILE
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        quadrature.read_search(path)


def test_search_record_reads_every_name(tmp_path):
    path = tmp_path / quadrature.SEARCH_FILE
    path.write_text("code = 2\nvtune_v = 0.65\n" + REST)
    record = quadrature.read_search(path)
    assert record["code"] == 2 and record["vtune_v"] == 0.65
    assert record["search_steps"] == 1 and record["final_start_ns"] == 17.0


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def lo_traces(q_lag_deg):
    freq = 1.895e9
    time = np.arange(0, 50e-9, 1e-12)
    omega = 2 * np.pi * freq
    lag = np.radians(np.interp(time, [0, 50e-9], q_lag_deg))
    zero = np.zeros_like(time)
    return time, {
        "v(lo_ip)": 0.25 * np.cos(omega * time),  "v(lo_in)": -0.25 * np.cos(omega * time),
        "v(lo_qp)": 0.25 * np.cos(omega * time - lag), "v(lo_qn)": -0.25 * np.cos(omega * time - lag),
        "v(xdut.tank_p)": 0.55 * np.cos(omega * time), "v(xdut.tank_n)": zero,
        "v(xdut.xquad.drive_p)": 0.2 * np.cos(omega * time) + 0.01 * np.cos(3 * omega * time),
        "v(xdut.xquad.drive_n)": zero,
    }


def test_steady_lo_passes():
    time, traces = lo_traces([89.5, 89.5])
    figures = quadrature.final_figures(time, traces, 1.895e9)
    assert figures["iq_phase_deg"] == pytest.approx(89.5, abs=0.01)


def test_drifting_lo_fails():
    # 8 degrees over the run moves the last two 5-cycle windows 0.42 degree apart
    time, traces = lo_traces([86.0, 94.0])
    with pytest.raises(measure.MeasureError, match="settling"):
        quadrature.final_figures(time, traces, 1.895e9)


def test_slow_drift_passes():
    # 1 degree over the run is 0.05 degree between the halves, and the
    # window's middle lies five cycles before the end
    time, traces = lo_traces([89.0, 90.0])
    figures = quadrature.final_figures(time, traces, 1.895e9)
    middle = 50e-9 - 5 / 1.895e9
    assert figures["iq_phase_deg"] == pytest.approx(89.0 + middle / 50e-9, abs=0.002)


# -----------------------------------------------------------------------------
# Armed comparison
# -----------------------------------------------------------------------------

def test_armed_known_pair_after_release(final_run):
    folder = final_run("quad_armed_known", record=None, raw=quadrature.ARMED_RAW)
    figures = quadrature.armed_figures(folder)
    assert figures["release_ns"] == pytest.approx(10.05, abs=0.01)
    assert figures["f_ghz"] == pytest.approx(1.897, rel=1e-6)
    assert figures["iq_phase_deg"] == pytest.approx(88.0, abs=0.02)
    assert figures["irr_db"] == pytest.approx(25.12, abs=0.02)


def test_armed_window_before_release_fails(final_run):
    # released at 46 ns, so 5 ns of guard leaves no ten cycles before 50 ns
    folder = final_run("quad_armed_late", record=None, raw=quadrature.ARMED_RAW)
    with pytest.raises(measure.MeasureError):
        quadrature.armed_figures(folder)


def test_armed_needs_its_supply(final_run):
    # with a 4 V supply the 1.8 V bypass never reaches half of it
    folder = final_run("quad_armed_supply", record=None, raw=quadrature.ARMED_RAW)
    with pytest.raises(measure.MeasureError, match="never high"):
        quadrature.armed_figures(folder)


@pytest.mark.parametrize("seed, name", [("", "ff_hot"), ("7", "ff_hot_sample_7")])
def test_armed_record_folder(seed, name):
    assert quadrature.record_folder("runs", "ff_hot", seed) == Path("runs") / name


def test_armed_without_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    status, figures, err = run_armed(tmp_path / "records", capsys)
    assert status != 0 and figures == {}
    assert "ss_hot_sample_3" in err and "no search record" in err


def test_armed_without_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status, figures, err = run_armed(tmp_path, capsys)
    assert status != 0 and figures == {}
    assert "SIGNOFF_CORNER" in err
