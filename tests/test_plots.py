# =============================================================================
# test_plots.py  inputs and failures of the datasheet plots
# =============================================================================
import json

import numpy as np
import pytest
from PIL import Image

from whelm import plots

EXTRACTED = "* whelm_quad, extracted by Magic\n.subckt whelm_quad tank_p tank_n\n.ends\n"
SCHEMATIC = "* whelm_quad.spice\n.subckt whelm_quad tank_p tank_n\n.ends\n"


def quad_run(root, corner, values, cells=EXTRACTED):
    for number, value in enumerate(values, 1):
        folder = root / "spec" / "quad" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"f_ghz = 1.895\nirr_db = {value}\ncode = 3\n")
        (folder / "cells.spice").write_text(cells)
    return root


def model_file(root, folder_corner, **changes):
    vtune = [0.2, 0.9, 1.6]
    offsets = [1e4, 1e5, 1e6, 1e7]
    model = {
        "corner": folder_corner,
        "figures": {"pn_1mhz_dbc": -121.0, "f_mid_err_pct": 0.1},
        "tuning": {"vtune_v": vtune,
                   "frequency_hz": {str(code): [1.85e9 - 2e7 * code, 1.9e9 - 2e7 * code,
                                                1.95e9 - 2e7 * code] for code in range(8)}},
        "phase_noise": {"offset_hz": offsets,
                        "terms_dbc": {term: [-90.0, -110.0, -130.0, -150.0]
                                      for term in plots.NOISE_TERMS},
                        "total_dbc": [-84.0, -104.0, -121.0, -144.0]},
    }
    model.update(changes)
    folder = root / "spec" / "model" / folder_corner
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(model))
    return root


def tune_log(root, corner, text):
    folder = root / "spec" / "tune" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "cells.spice").write_text(EXTRACTED)
    return root


# -----------------------------------------------------------------------------
# Statistic and figures
# -----------------------------------------------------------------------------

def test_three_sigma_by_hand():
    # by hand: mean 41, sample sigma sqrt(30 / 29) = 1.01709, 41 - 3.05127
    values = np.array([40.0, 42.0] * 15)
    assert plots.three_sigma(values) == pytest.approx(37.9487, abs=1e-4)
    assert plots.three_sigma(values[::-1]) == pytest.approx(37.9487, abs=1e-4)


def test_quad_reads_samples_in_order_and_source(tmp_path):
    values = [30.0 + number for number in range(30)]
    samples, source = plots.quad_samples(quad_run(tmp_path, "tt", values), "tt")
    assert list(samples) == values
    assert source == plots.EXTRACTED_SOURCE


def test_quad_schematic_source(tmp_path):
    _, source = plots.quad_samples(quad_run(tmp_path, "tt", [40.0] * 30, SCHEMATIC), "tt")
    assert source == plots.SCHEMATIC_SOURCE


def test_quad_corner_names_do_not_overlap(tmp_path):
    quad_run(tmp_path, "ff_cold", [40.0] * 30)
    quad_run(tmp_path, "ff_cold_rc_high", [50.0] * 30)
    samples, _ = plots.quad_samples(tmp_path, "ff_cold")
    assert samples.size == 30 and np.all(samples == 40.0)


def test_tune_points(tmp_path):
    text = ("code3_f_low_ghz = 1.88\ncode3_f_high_ghz = 2.0\ncode4_f_low_ghz = 1.86\n"
            "code4_f_high_ghz = 1.98\ncode = 4\nf_low_ghz = 1.86\nf_high_ghz = 1.98\n")
    code, points, _ = plots.tune_points(tune_log(tmp_path, "tt", text), "tt")
    assert code == 4
    assert points == (1.86, 1.98)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_fewer_than_thirty_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="29 mismatch samples"):
        plots.quad_samples(quad_run(tmp_path, "tt", [40.0] * 29), "tt")


def test_garbled_and_missing_figure_fail(tmp_path):
    quad_run(tmp_path, "tt", [40.0] * 30)
    log = tmp_path / "spec" / "quad" / "tt_sample_7" / "post.log"
    log.write_text("irr_db = 4x.1\n")
    with pytest.raises(plots.PlotError, match="unparsed"):
        plots.quad_samples(tmp_path, "tt")
    log.write_text("f_ghz = 1.895\n")
    with pytest.raises(plots.PlotError, match="0 times"):
        plots.quad_samples(tmp_path, "tt")


def test_missing_cells_fail(tmp_path):
    quad_run(tmp_path, "tt", [40.0] * 30)
    (tmp_path / "spec" / "quad" / "tt_sample_3" / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="source is unknown"):
        plots.quad_samples(tmp_path, "tt")


def test_model_errors(tmp_path):
    model_file(tmp_path / "a", "tt", corner="ss_hot")
    with pytest.raises(plots.PlotError, match="written for corner"):
        plots.model_tuning(tmp_path / "a", "tt")
    model_file(tmp_path / "b", "tt", tuning={"vtune_v": [0.2, 0.9, 1.6], "frequency_hz": {}})
    with pytest.raises(plots.PlotError, match="frequency_hz"):
        plots.model_tuning(tmp_path / "b", "tt")
    model_file(tmp_path / "c", "tt", figures={})
    with pytest.raises(plots.PlotError, match="pn_1mhz_dbc"):
        plots.load_noise(tmp_path / "c", "tt")
    folder = tmp_path / "d" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"corner": "tt", ')
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_model(tmp_path / "d", "tt")


def test_missing_tune_code_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="code printed 0 times"):
        plots.tune_points(tune_log(tmp_path, "tt", "f_low_ghz = 1.86\nf_high_ghz = 1.98\n"), "tt")


def test_main_writes_nothing_when_an_input_fails(tmp_path):
    run = quad_run(tmp_path / "run", "tt", [40.0] * 30)
    out = tmp_path / "out"
    assert plots.main(["plots", str(run), str(out), "--only", "quad,phase_noise",
                       "--corners", "tt", "--noise-corners", "tt"]) == 1
    assert not out.exists()


def test_main_draws_small_pictures(tmp_path):
    run = quad_run(tmp_path / "run", "tt", [40.0 + number % 3 for number in range(30)])
    model_file(run, "tt")
    out = tmp_path / "out"
    assert plots.main(["plots", str(run), str(out), "--only", "quad,phase_noise",
                       "--corners", "tt", "--noise-corners", "tt"]) == 0
    for name in ("quad_irr.png", "phase_noise_tt.png"):
        with Image.open(out / name) as image:
            assert image.size == (700, 450)
        assert (out / name).stat().st_size < 80_000
