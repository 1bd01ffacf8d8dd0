# =============================================================================
# test_stress.py  known answers for the device stress figures
# =============================================================================
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from whelm import post, stress

TABLE_CELLS = CASES / "stress_cells"
TABLE_DECK = TABLE_CELLS / "stress_deck.sp"

F_CASE = 1.9e9
TIME = np.arange(0.0, 20e-9, 2e-12)
PHASE = 2 * math.pi * F_CASE * TIME


def case_table(folder=TABLE_CELLS):
    return stress.macro_devices(folder / "stress_deck.sp", folder, "stress_top")


def copied_cells(tmp_path, file_name=None, old=None, new=None):
    """The table case in tmp_path, with old replaced by new in one file."""
    for source in TABLE_CELLS.iterdir():
        text = source.read_text()
        if source.name == file_name:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / source.name).write_text(text)
    return tmp_path


def device(name, kind, drain, gate, source, body, group="test"):
    return stress.Device(name, kind, drain, gate, source, body, group)


def sine(level, amplitude, shift=0.0):
    return level + amplitude * np.sin(PHASE + shift)


def peaks_of(one, traces):
    return stress.device_peaks(one, traces, np.ones(TIME.size, dtype=bool))


# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------

def test_table_expands_the_hierarchy_to_flat_nodes():
    table = {one.name: one for one in case_table()}
    assert sorted(table) == ["xbench.xload.xmpull", "xbench.xstage.xmamp",
                             "xbench.xstage.xmlvt", "xbench.xstage.xmsrc"]

    assert table["xbench.xstage.xmamp"] == device(
        "xbench.xstage.xmamp", "n", "xbench.mid", "input", "xbench.xstage.tail", "0", "stress_stage")
    assert table["xbench.xstage.xmsrc"].nodes == ("xbench.xstage.tail", "xbench.bias", "0", "0")
    assert table["xbench.xstage.xmlvt"].kind == "p"
    assert table["xbench.xload.xmpull"] == device(
        "xbench.xload.xmpull", "p", "output", "xbench.mid", "supply", "supply", "stress_load")

    assert stress.traces_needed(table.values()) == [
        "v(input)", "v(output)", "v(supply)", "v(xbench.bias)", "v(xbench.mid)", "v(xbench.xstage.tail)"]


def test_macro_table_holds_the_core_and_tank_as_drawn():
    table = {one.name: one for one in stress.macro_devices()}
    assert table["xdut.xcore.xmpair_p"] == device(
        "xdut.xcore.xmpair_p", "n", "xdut.tank_p", "xdut.tank_n", "xdut.xcore.tail", "0", "pair")
    assert table["xdut.xcore.xmpair_n"].gate == "xdut.tank_p"
    assert {table[f"xdut.xcore.xmtail{unit}"].group for unit in range(1, 5)} == {"tail"}
    assert table["xdut.xquad.xmfollow_p"].nodes == ("vdd", "xdut.xquad.gate_p", "xdut.xquad.drive_p", "0")
    assert table["xdut.xcml_q3.xminp"].drain == "lo_qn"
    assert {one.group for one in table.values()} >= {
        "pair", "tail", "varactor", "bank_switch", "holder", "follower", "bias", "cml"}
    assert all(one.group != "mixer" and not one.name.startswith("xmix") for one in table.values())


def test_groups_by_cell_and_instance():
    assert stress.group_of("whelm_tank", "xmb2_n") == "bank_switch"
    assert stress.group_of("whelm_tank", "xmh0_p") == "holder"
    assert stress.group_of("whelm_tank", "xmbias") == "tank"
    assert stress.group_of("whelm_core", "xmpair_p") == "pair"
    assert stress.group_of("whelm_bias", "xmpair_p") == "bias"
    assert stress.group_of("whelm_vref", "xmdiv") == "vref"


def test_startup_deck_saves_exactly_the_table_nodes():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    wanted = set(stress.traces_needed(stress.macro_devices())) | set(post.STARTUP_TRACES)
    saved = stress.saved_traces(deck)
    assert len(saved) == len(set(saved))
    assert set(saved) == wanted


def test_startup_deck_save_block_is_as_typed_out(tmp_path):
    deck = tmp_path / "startup.sp"
    deck.write_text((ROOT / "benches" / "startup.sp").read_text())
    stress.rewrite_save(deck, post.STARTUP_TRACES)
    assert deck.read_text() == (ROOT / "benches" / "startup.sp").read_text()


def test_deck_without_a_save_block_fails():
    with pytest.raises(stress.StressError, match="no single device save block"):
        stress.saved_traces(TABLE_DECK.read_text())


@pytest.mark.parametrize("file_name, old, new, reason", [
    ("stress_stage.spice", ".ends", "", "has no .ends"),
    ("stress_top.spice", "vin mid bias vdd vss  stress_stage", "vin mid bias vdd  stress_stage", "nodes for the 5 ports"),
    ("stress_load.spice", "out in vdd vdd sky130_fd_pr__pfet_01v8", "out in vdd sky130_fd_pr__pfet_01v8", "a MOSFET 4"),
    ("stress_top.spice", "stress_load\n", "stress_lode\n", "which no netlist defines"),
    ("stress_deck.sp", "Xbench", "Xother supply 0 input output stress_top\nXbench", "2 instances"),
])
def test_garbled_netlist_fails(tmp_path, file_name, old, new, reason):
    folder = copied_cells(tmp_path, file_name, old, new)
    with pytest.raises(stress.StressError, match=reason):
        case_table(folder)


def test_continuation_with_nothing_before_it_fails(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text("+ w=1\n.subckt stray a\n.ends\n")
    with pytest.raises(stress.StressError, match="continuation"):
        stress.read_subcircuits([path])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_subcircuits([tmp_path / "absent.spice"])
    with pytest.raises(stress.StressError, match="no cell netlists"):
        stress.macro_devices(TABLE_DECK, tmp_path / "empty", "stress_top")


# -----------------------------------------------------------------------------
# One device
# -----------------------------------------------------------------------------

def test_nmos_terminal_voltages():
    traces = {"v(d)": sine(1.0, 0.5), "v(g)": sine(1.2, 0.3, math.pi), "v(s)": np.full(TIME.size, 0.2)}
    peaks, forward, junction = peaks_of(device("m", "n", "d", "g", "s", "0"), traces)

    # by hand: gate 0.9 to 1.5 over source 0.2, gate-drain 0.2 - 0.8 sin, drain 0.5 to 1.5
    assert peaks["vgs"] == pytest.approx(1.3, abs=1e-4)
    assert peaks["vgd"] == pytest.approx(1.0, abs=1e-4)
    assert peaks["vds"] == pytest.approx(1.3, abs=1e-4)

    # body at ground: drain and source junctions reverse by at least 0.2 V
    assert forward == pytest.approx(-0.2, abs=1e-4)
    assert junction == "source"


def test_swapped_drain_and_source_swap_vgs_and_vgd():
    traces = {"v(a)": sine(1.0, 0.5), "v(g)": np.full(TIME.size, 2.0), "v(b)": np.full(TIME.size, 0.1)}
    straight, _, _ = peaks_of(device("m", "n", "a", "g", "b", "0"), traces)
    swapped, _, _ = peaks_of(device("m", "n", "b", "g", "a", "0"), traces)
    assert straight["vgs"] == pytest.approx(1.9, abs=1e-4)
    assert straight["vgd"] == pytest.approx(1.5, abs=1e-4)
    assert swapped["vgs"] == pytest.approx(straight["vgd"])
    assert swapped["vgd"] == pytest.approx(straight["vgs"])
    assert swapped["vds"] == pytest.approx(straight["vds"])


def test_junction_sign_of_nmos_and_pmos():
    # a node that swings 0.45 V above a 1.8 V body, as an off bank node over a holder's well
    traces = {"v(bank)": sine(1.8, 0.45), "v(well)": np.full(TIME.size, 1.8), "v(gate)": np.full(TIME.size, 1.8)}
    holder = device("h", "p", "bank", "gate", "well", "well")
    _, forward, junction = peaks_of(holder, traces)
    assert forward == pytest.approx(0.45, abs=1e-4)
    assert junction == "drain"

    # the same nodes around an NMOS: its p body sits at the well's level, so the
    # drain swings to 0.45 V below it
    flipped = device("n", "n", "bank", "gate", "well", "well")
    _, forward, junction = peaks_of(flipped, traces)
    assert forward == pytest.approx(0.45, abs=1e-4)
    assert junction == "drain"

    # with the drain held 0.3 V above the body, only the PMOS is forward-biased
    traces["v(bank)"] = np.full(TIME.size, 2.1)
    assert peaks_of(holder, traces)[1] == pytest.approx(0.3, abs=1e-6)
    assert peaks_of(flipped, traces)[1] == pytest.approx(0.0, abs=1e-6)


def test_pmos_well_below_the_substrate_is_forward():
    traces = {"v(d)": np.full(TIME.size, -0.05), "v(g)": np.full(TIME.size, 1.0), "v(w)": sine(0.0, 0.2)}
    _, forward, junction = peaks_of(device("p", "p", "d", "g", "w", "w"), traces)
    assert forward == pytest.approx(0.2, abs=1e-4)
    assert junction == "well"


def test_gate_to_body_only_while_no_channel_is_formed():
    # a varactor: channel on vtune = 1.6 V, gate 1.4 + 1.0 sin, body at ground
    traces = {"v(tune)": np.full(TIME.size, 1.6), "v(tank)": sine(1.4, 1.0)}
    peaks, _, _ = peaks_of(device("v", "n", "tune", "tank", "tune", "0"), traces)
    assert peaks["vgs"] == pytest.approx(1.2, abs=1e-4)
    # the gate reaches 2.4 V over the body only with 0.8 V over its channel, which
    # is on; off instants stop below 1.6 + 0.4 V
    assert peaks["vgb_off"] == pytest.approx(2.0, abs=2e-3)
    assert peaks["vgb_off"] < 2.0

    # the same gate with the channel held below threshold counts in full
    traces["v(tune)"] = np.full(TIME.size, 2.2)
    peaks, _, _ = peaks_of(device("v", "n", "tune", "tank", "tune", "0"), traces)
    assert peaks["vgb_off"] == pytest.approx(2.4, abs=1e-4)


def test_pmos_channel_criterion_has_the_pmos_sign():
    # gate 1.0 V below source and drain: the channel is formed, so VGB never counts
    traces = {"v(s)": np.full(TIME.size, 1.8), "v(g)": sine(0.8, 0.1), "v(d)": np.full(TIME.size, 1.8)}
    peaks, _, _ = peaks_of(device("p", "p", "d", "g", "s", "s"), traces)
    assert peaks["vgb_off"] == -math.inf

    # gate above source and drain: off, gate 2.1 V below the well at its lowest
    traces["v(g)"] = sine(-0.1, 0.2)
    traces["v(s)"] = traces["v(d)"] = np.full(TIME.size, 0.0)
    peaks, _, _ = peaks_of(device("p", "p", "d", "g", "s", "w"), traces | {"v(w)": np.full(TIME.size, 2.0)})
    assert peaks["vgb_off"] == pytest.approx(2.3, abs=1e-4)


def test_missing_trace_fails():
    with pytest.raises(stress.StressError, match="no trace v\\(g\\)"):
        peaks_of(device("m", "n", "d", "g", "0", "0"), {"v(d)": np.zeros(TIME.size)})


def test_short_window_fails():
    traces = {"v(d)": np.zeros(TIME.size)}
    with pytest.raises(stress.StressError, match="no samples"):
        stress.window_peaks([device("m", "n", "d", "d", "0", "0")], TIME, traces, 1e-9, 1e-9 + 10e-12)


# -----------------------------------------------------------------------------
# Worst device and run
# -----------------------------------------------------------------------------

WORST_TRACES = {
    "v(low)": sine(1.0, 0.1),
    "v(high)": sine(1.0, 1.3),
    "v(bank)": sine(1.8, 0.3),
}
SMALLER = device("x.small", "n", "low", "low", "0", "0", "pair")
LARGER = device("x.large", "n", "high", "high", "0", "0", "varactor")
HOLDER = device("x.holder", "p", "bank", "0", "vdd", "vdd", "holder")


@pytest.mark.parametrize("order", [[SMALLER, LARGER], [LARGER, SMALLER]])
def test_worst_device_in_either_order(order):
    worst = stress.window_peaks(order, TIME, WORST_TRACES, 0.0, TIME[-1])
    assert worst["stress"].device == "x.large"
    assert worst["stress"].value == pytest.approx(2.3, abs=1e-4)
    assert worst["stress_pair"].value == pytest.approx(1.1, abs=1e-4)
    assert worst["stress_varactor"].device == "x.large"
    # both bodies at ground: the smaller drain swing stays further from forward bias
    assert worst["forward"].device == "x.large"
    assert worst["forward"].value == pytest.approx(0.3, abs=1e-4)


def test_forward_worst_names_the_holder():
    traces = WORST_TRACES | {"v(vdd)": np.full(TIME.size, 1.8)}
    worst = stress.window_peaks([SMALLER, HOLDER], TIME, traces, 0.0, TIME[-1])
    assert worst["forward"].device == "x.holder"
    assert worst["forward"].what == "drain junction"
    assert worst["forward"].value == pytest.approx(0.3, abs=1e-4)
    # source on its body at ground
    assert worst["forward_pair"].value == pytest.approx(0.0, abs=1e-9)
    assert worst["forward_pair"].what == "source junction"
    assert worst["vgs"].value == pytest.approx(1.8, abs=1e-4)
    assert worst["vgs"].device == "x.holder"


def test_window_limits_the_samples():
    ramp = {"v(d)": TIME / TIME[-1] * 3.0}
    worst = stress.window_peaks([device("m", "n", "d", "0", "0", "0")], TIME, ramp, 0.0, TIME[-1] / 2)
    assert worst["vds"].value == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("names", [("one", "two"), ("two", "one")])
def test_worst_run_in_either_order(names):
    low = {"stress": stress.Peak(2.1, "x.a", "pair", "vgs")}
    high = {"stress": stress.Peak(2.4, "x.b", "bank_switch", "vgd")}
    runs = dict(zip(names, (low, high)))
    peak, run = stress.combine(runs)["stress"]
    assert (peak.value, peak.device, run) == (2.4, "x.b", names[1])


# -----------------------------------------------------------------------------
# Start-up bench
# -----------------------------------------------------------------------------

# the nodes of tests/cases/startup_runs.sp, as a pair, a varactor and a holder
CASE_DEVICES = [
    device("xdut.xcore.xmpair_p", "n", "xdut.tank_p", "xdut.tank_n", "xdut.xcore.tail", "0", "pair"),
    device("xdut.xtank.xmvar_p", "n", "vtune", "xdut.tank_p", "vtune", "0", "varactor"),
    device("xdut.xtank.xmh0_p", "p", "xdut.tank_p", "0", "vdd", "vdd", "holder"),
]


def startup_case(simulate, tmp_path):
    simulate("startup_runs")
    folder = tmp_path / "bench"
    folder.mkdir()
    for raw in tmp_path.glob("startup_*.raw"):
        raw.rename(folder / raw.name)
    return folder


def printed(capsys):
    out = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in out if not line.startswith("*"))
    return {name: float(value) for name, value in figures.items()}, [line for line in out if line.startswith("*")]


def test_startup_stress_figures(simulate, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post, "stress_devices", lambda: CASE_DEVICES)
    folder = startup_case(simulate, tmp_path)
    assert post.main(["post", "startup", str(folder)]) == 0
    figure, lines = printed(capsys)

    # settled: tank 1.8 +- 0.55 V, so the holder's gate at ground sees 2.35 V to
    # its drain, and the drain rises 0.55 V over its well
    assert figure["stress_settled_v"] == pytest.approx(2.35, abs=1e-3)
    assert figure["vgd_settled_v"] == pytest.approx(2.35, abs=1e-3)
    assert figure["vgs_settled_v"] == pytest.approx(1.8, abs=1e-3)
    assert figure["vds_settled_v"] == pytest.approx(1.25, abs=1e-3)
    assert figure["forward_settled_v"] == pytest.approx(0.55, abs=1e-3)
    # the varactor's gate reaches 1.4 V over the body with its channel not yet formed
    assert figure["stress_settled_varactor_v"] == pytest.approx(1.4, abs=1e-3)
    assert figure["stress_settled_varactor_v"] < 1.4
    # and the pair's gate 1.5 V over the body, 0.4 V over the tail at 1.1 V
    assert figure["stress_settled_pair_v"] == pytest.approx(1.5, abs=1e-3)
    assert figure["stress_settled_pair_v"] < 1.5
    assert figure["forward_settled_pair_v"] == pytest.approx(-1.1, abs=1e-3)
    assert figure["startup_c7_v16_stress_settled_v"] == pytest.approx(2.35, abs=1e-3)

    # wake-up: 0.65 V a side until each release
    assert figure["stress_wake_v"] == pytest.approx(2.45, abs=1e-3)
    assert figure["forward_wake_v"] == pytest.approx(0.65, abs=1e-3)
    assert figure["stress_wake_excess_v"] == pytest.approx(0.1, abs=2e-3)
    assert figure["forward_wake_excess_v"] == pytest.approx(0.1, abs=2e-3)
    assert figure["wake_excess_v"] == pytest.approx(0.1, abs=2e-3)

    # the amplitude figures are untouched
    assert figure["min_amp_v"] == pytest.approx(0.36, rel=1e-3)

    named = "\n".join(lines)
    assert "worst settled stress: 2.35" in named
    assert "|VGD| of xdut.xtank.xmh0_p (holder)" in named
    assert "worst settled forward: 0.55" in named
    assert "drain junction of xdut.xtank.xmh0_p" in named
    assert all("=" not in line for line in lines)


def test_startup_fails_on_a_node_missing_from_the_raw_file(simulate, tmp_path, capsys):
    folder = startup_case(simulate, tmp_path)
    assert post.main(["post", "startup", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no trace" in captured.err


def test_startup_fails_on_a_garbled_table(simulate, tmp_path, capsys, monkeypatch):
    def garbled():
        raise stress.StressError("whelm_tank.spice:12: xmvar_p has 3 nodes, a MOSFET 4")

    monkeypatch.setattr(stress, "macro_devices", garbled)
    folder = startup_case(simulate, tmp_path)
    assert post.main(["post", "startup", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "device table" in captured.err
