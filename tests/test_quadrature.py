# =============================================================================
# test_quadrature.py  known answers for the quad bench's figures
# =============================================================================
import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from whelm import measure, quadrature


@pytest.fixture
def final_run(simulate, tmp_path):
    """Folder holding a case's raw file as quad.raw and, if named, a search record."""

    def make(case, record="quad_search.txt"):
        simulate(case).rename(tmp_path / quadrature.RAW_FILE)
        if record is not None:
            shutil.copy(CASES / record, tmp_path / quadrature.SEARCH_FILE)
        return tmp_path

    return make


def run(folder, capsys):
    status = quadrature.main(["quadrature", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err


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

    assert figures["code"] == 4
    assert figures["vtune_v"] == pytest.approx(1.234)
    assert figures["f_nominal_ghz"] == pytest.approx(1.89355)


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
    ("quad_search_failed.txt", "out_of_codes"),
])
def test_bad_search_record_fails(final_run, capsys, record, says):
    status, figures, err = run(final_run("quad_known", record=record), capsys)
    assert status != 0 and figures == {}
    assert says in err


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


@pytest.mark.parametrize("text", [
    "code = 8\nvtune_v = 1.0\n",
    "code = 3.5\nvtune_v = 1.0\n",
    "code = 3\nvtune_v = 1.7\n",
    "code = 3\n",
    "vtune_v = 1.0\n",
    "code 3\nvtune_v = 1.0\n",
])
def test_search_record_checks(tmp_path, text):
    path = tmp_path / quadrature.SEARCH_FILE
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        quadrature.read_search(path)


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
    figures = quadrature.final_figures(time, traces)
    assert figures["iq_phase_deg"] == pytest.approx(89.5, abs=0.01)


def test_drifting_lo_fails():
    # 2 degrees over the run moves the last two 20-cycle windows 0.42 degree apart
    time, traces = lo_traces([88.0, 90.0])
    with pytest.raises(measure.MeasureError, match="settling"):
        quadrature.final_figures(time, traces)
