# ---------------------------------------------------------------------------
# test_tables.py    measurement code of the sizing tables
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import delay  # noqa: E402
import gmid   # noqa: E402
from gmid import TableError  # noqa: E402

# gmid_square_law.txt holds a square-law device: Id = k/2 Vov^2 with
# k = 2 mA/V^2, Vt = 0.4 V, gds = 0.1 Id, cgg 4 fF, cgso and cgdo 1 fF each.
SQUARE_K     = 2e-3
SQUARE_VT    = 0.4
SQUARE_CGG   = 6e-15
SQUARE_WIDTH = 5.0
SQUARE       = "x_square"
DEVICE       = "nfet_01v8"


def square_sweep():
    vectors = gmid.read_vectors(CASES / "gmid_square_law.txt")
    point = gmid.operating_point(vectors, SQUARE, DEVICE)
    return gmid.figures(vectors["v-sweep"], point, SQUARE_WIDTH)


def rewrite(tmp_path, drop=None, replace=None):
    lines = (CASES / "gmid_square_law.txt").read_text().splitlines()
    rows = [line.split() for line in lines]
    if drop is not None:
        index = rows[0].index(drop)
        rows = [row[:index] + row[index + 1:] for row in rows]
    if replace is not None:
        rows[3][2] = replace
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return path


# ---------------------------------------------------------------------------
# gm/Id figures
# ---------------------------------------------------------------------------
def test_square_law_gm_over_id_is_two_over_overdrive():
    sweep = square_sweep()
    overdrive = sweep["vgs"] - SQUARE_VT
    assert np.allclose(sweep["gm_id"], 2 / overdrive, rtol=1e-6)


def test_square_law_density_gain_and_capacitance():
    sweep = square_sweep()
    overdrive = sweep["vgs"] - SQUARE_VT
    assert np.allclose(sweep["id_w"], SQUARE_K / 2 * overdrive ** 2 / SQUARE_WIDTH * 1e6, rtol=1e-6)
    assert np.allclose(sweep["gm_gds"], 20 / overdrive, rtol=1e-6)
    assert np.allclose(sweep["cgg_w"], SQUARE_CGG / SQUARE_WIDTH * 1e15, rtol=1e-6)


def test_transit_frequency_counts_overlap_capacitance():
    sweep = square_sweep()
    overdrive = sweep["vgs"] - SQUARE_VT
    expected = SQUARE_K * overdrive / (2 * math.pi * SQUARE_CGG) / 1e9
    assert np.allclose(sweep["ft"], expected, rtol=1e-6)


def test_pfet_signs_give_magnitudes():
    point = {"id": np.array([-1e-4]), "gm": np.array([1e-3]), "gds": np.array([-2e-5]),
             "cgg": np.array([-3e-15]), "cgso": np.array([1e-15]), "cgdo": np.array([1e-15]),
             "cgbo": np.array([0.0]), "vth": np.array([-0.7]), "vdsat": np.array([-0.1])}
    sweep = gmid.figures(np.array([0.9]), point, 5.0)
    assert sweep["gm_id"][0] == pytest.approx(10.0)
    assert sweep["gm_gds"][0] == pytest.approx(50.0)
    assert sweep["vth"][0] == pytest.approx(0.7)
    assert sweep["cgg_w"][0] == pytest.approx(1.0)


def test_zero_current_raises():
    with pytest.raises(TableError):
        gmid.gm_over_id(np.array([1e-3, 1e-3]), np.array([1e-4, 0.0]))


# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------
def test_missing_column_raises(tmp_path):
    path = rewrite(tmp_path, drop=f"@m.{SQUARE}.msky130_fd_pr__{DEVICE}[gds]")
    vectors = gmid.read_vectors(path)
    with pytest.raises(TableError, match="gds"):
        gmid.operating_point(vectors, SQUARE, DEVICE)


def test_garbled_number_raises(tmp_path):
    with pytest.raises(TableError):
        gmid.read_vectors(rewrite(tmp_path, replace="1.0e-0x"))


def test_empty_and_absent_files_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(TableError):
        gmid.read_vectors(empty)
    with pytest.raises(TableError):
        gmid.read_vectors(tmp_path / "absent.txt")


def test_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "gmid_square_law.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(TableError):
        gmid.read_vectors(path)


# ---------------------------------------------------------------------------
# Interpolation and lookup
# ---------------------------------------------------------------------------
def test_interpolation_on_square_law():
    result = gmid.interpolate(square_sweep(), 9.0)
    overdrive = 2 / 9.0
    assert result["vgs"] == pytest.approx(SQUARE_VT + overdrive, rel=2e-3)
    assert result["id_w"] == pytest.approx(SQUARE_K / 2 * overdrive ** 2 / SQUARE_WIDTH * 1e6, rel=5e-3)
    assert result["ft"] == pytest.approx(SQUARE_K * overdrive / (2 * math.pi * SQUARE_CGG) / 1e9, rel=5e-3)
    assert result["gm_id"] == pytest.approx(9.0)


def test_interpolation_takes_the_branch_above_the_last_peak():
    vgs   = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    ratio = np.array([20.0, 16.0, 12.0, 14.0, 10.0, 8.0, 6.0, 4.0])
    sweep = {name: np.ones_like(vgs) for name in gmid.FIGURES}
    sweep.update(vgs=vgs, gm_id=ratio)
    assert gmid.interpolate(sweep, 13.0)["vgs"] == pytest.approx(0.425)
    with pytest.raises(TableError):
        gmid.interpolate(sweep, 16.0)


def test_density_and_ft_interpolate_on_a_log_scale():
    sweep = {name: np.ones(2) for name in gmid.FIGURES}
    sweep.update(vgs=np.array([0.5, 0.6]), gm_id=np.array([20.0, 10.0]),
                 id_w=np.array([1.0, 100.0]), ft=np.array([2.0, 200.0]), vdsat=np.array([0.1, 0.2]))
    result = gmid.interpolate(sweep, 15.0)
    assert result["id_w"] == pytest.approx(10.0)
    assert result["ft"] == pytest.approx(20.0)
    assert result["vdsat"] == pytest.approx(0.15)


def test_interpolation_out_of_range_and_missing_column_raise():
    sweep = square_sweep()
    with pytest.raises(TableError):
        gmid.interpolate(sweep, 500.0)
    del sweep["vdsat"]
    with pytest.raises(TableError, match="vdsat"):
        gmid.interpolate(sweep, 9.0)


def table_rows(sweep, device, length, vds):
    return [[device, length, vds] + [f"{sweep[name][index]:.6g}" for name in gmid.FIGURES]
            for index in range(len(sweep["vgs"]))]


def test_table_round_trip_and_lookup(tmp_path):
    sweep = square_sweep()
    path = tmp_path / "gmid_tt.csv"
    gmid.write_table(path, table_rows(sweep, "nfet_01v8", 0.5, 0.6) + table_rows(sweep, "nfet_01v8", 0.5, 0.9))
    table = gmid.read_table(path)
    assert sorted(table) == [("nfet_01v8", 0.5, 0.6), ("nfet_01v8", 0.5, 0.9)]
    results = gmid.lookup(table, "nfet_01v8", 0.5, 9.0, 0.9)
    assert len(results) == 1
    assert results[0][1]["vgs"] == pytest.approx(SQUARE_VT + 2 / 9.0, rel=2e-3)
    with pytest.raises(TableError):
        gmid.lookup(table, "nfet_01v8", 0.15, 9.0)


def test_table_with_wrong_header_or_no_rows_raises(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    path.write_text("device,l,vds\n")
    with pytest.raises(TableError):
        gmid.read_table(path)
    path.write_text(",".join(gmid.HEADER) + "\n")
    with pytest.raises(TableError):
        gmid.read_table(path)
    path.write_text("")
    with pytest.raises(TableError):
        gmid.read_table(path)


# ---------------------------------------------------------------------------
# Edge delays
# ---------------------------------------------------------------------------
def ramp_pair(vdd, input_edges, output_edges, stop=4e-9, edge=100e-12):
    """Piecewise-linear input and output, each edge (start time, rising)."""
    def wave(edges, initial):
        points = [(0.0, initial)]
        level = initial
        for start, rising in edges:
            points.append((start, level))
            level = vdd if rising else 0.0
            points.append((start + edge, level))
        points.append((stop, level))
        return points

    stimulus = wave(input_edges, 0.0)
    response = wave(output_edges, vdd if not output_edges[0][1] else 0.0)
    time = np.array(sorted({round(t, 15) for t, _ in stimulus + response}))
    return (time, np.interp(time, *zip(*stimulus)), np.interp(time, *zip(*response)))


def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    signal = np.array([0.0, 0.0, 1.71, 1.71])
    rising, falling = delay.crossings(time, signal, 1.71 / 2)
    assert rising == pytest.approx([1.05e-9], abs=1e-15)
    assert len(falling) == 0


@pytest.mark.parametrize("rise, fall", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_inverter_rise_and_fall_are_not_swapped(rise, fall):
    vdd = 1.71
    inputs = [(1.0e-9, True), (2.0e-9, False)]
    outputs = [(1.0e-9 + fall, False), (2.0e-9 + rise, True)]
    time, stimulus, response = ramp_pair(vdd, inputs, outputs)
    measured = delay.edge_delays(time, stimulus, response, vdd / 2, vdd / 2, 0.5e-9, inverting=True)
    assert measured == pytest.approx((rise, fall), abs=1e-15)


def test_delay_is_taken_at_half_the_supply():
    vdd = 1.71
    time = np.linspace(0.0, 3e-9, 3001)
    stimulus = np.interp(time, [0, 1.0e-9, 1.2e-9, 2.0e-9, 2.2e-9, 3e-9], [0, 0, vdd, vdd, 0, 0])
    response = np.interp(time, [0, 1.05e-9, 1.45e-9, 2.05e-9, 2.45e-9, 3e-9], [vdd, vdd, 0, 0, vdd, vdd])
    rise, fall = delay.edge_delays(time, stimulus, response, vdd / 2, vdd / 2, 0.0, inverting=True)
    assert fall == pytest.approx(150e-12, abs=1e-14)
    assert rise == pytest.approx(150e-12, abs=1e-14)


def test_wrong_polarity_or_missing_edge_raises():
    vdd = 1.8
    inputs = [(1.0e-9, True), (2.0e-9, False)]
    time, stimulus, response = ramp_pair(vdd, inputs, [(1.02e-9, True), (2.02e-9, False)])
    with pytest.raises(TableError):
        delay.edge_delays(time, stimulus, response, vdd / 2, vdd / 2, 0.5e-9, inverting=True)
    time, stimulus, response = ramp_pair(vdd, inputs, [(1.02e-9, False)])
    with pytest.raises(TableError):
        delay.edge_delays(time, stimulus, response, vdd / 2, vdd / 2, 0.5e-9, inverting=True)
    with pytest.raises(TableError):
        delay.edge_delays(time, stimulus, response, vdd / 2, vdd / 2, 3.5e-9, inverting=True)


def test_time_must_increase():
    with pytest.raises(TableError):
        delay.crossings(np.array([0.0, 1e-9, 1e-9]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_inverter_row_skips_the_settling_cycle():
    vectors = gmid.read_vectors(CASES / "inverter_ramps.txt")
    row = delay.measure_inverter(vectors, "nfet_01v8", 1.0, 1.8)
    rise, fall, average = (float(value) for value in row[8:11])
    assert rise == pytest.approx(20.0, abs=0.01)
    assert fall == pytest.approx(30.0, abs=0.01)
    assert average == pytest.approx(25.0, abs=0.01)


# ---------------------------------------------------------------------------
# CML stage
# ---------------------------------------------------------------------------
def cml_vectors(design, stage_delay, swing, vdd=1.8):
    time = np.arange(0.0, 4.2e-9, 1e-12)
    phase = np.sin(2 * math.pi * (time - 0.2e-9) / 2e-9)
    driven = np.tanh(phase / 0.05)
    delayed = np.tanh(np.sin(2 * math.pi * (time - 0.2e-9 - stage_delay) / 2e-9) / 0.05)
    names = delay.cml_probes(design)
    return {
        "time":   time,
        names[0]: vdd - 0.2 + 0.2 * driven,
        names[1]: vdd - 0.2 - 0.2 * driven,
        names[2]: vdd - swing / 2 + swing / 2 * delayed,
        names[3]: vdd - swing / 2 - swing / 2 * delayed,
    }


DESIGN = {"name": "cml_t1000_s400", "pair_width": 23.2, "tail": 1.0, "swing": 400, "resistance": 400.0}


@pytest.mark.parametrize("stage_delay, swing", [(15e-12, 0.40), (25e-12, 0.30)])
def test_cml_delay_and_swing(stage_delay, swing):
    row = delay.measure_cml(cml_vectors(DESIGN, stage_delay, swing), DESIGN)
    rise, fall, average, measured = (float(value) for value in row[8:12])
    assert rise == pytest.approx(stage_delay * 1e12, abs=0.05)
    assert fall == pytest.approx(stage_delay * 1e12, abs=0.05)
    assert average == pytest.approx(stage_delay * 1e12, abs=0.05)
    assert measured == pytest.approx(swing * 1e3, rel=1e-3)


def test_cml_inverted_output_raises():
    vectors = cml_vectors(DESIGN, 15e-12, 0.4)
    names = delay.cml_probes(DESIGN)
    vectors[names[2]], vectors[names[3]] = vectors[names[3]], vectors[names[2]]
    with pytest.raises(TableError):
        delay.measure_cml(vectors, DESIGN)


def test_cml_missing_probe_raises():
    vectors = cml_vectors(DESIGN, 15e-12, 0.4)
    del vectors[delay.cml_probes(DESIGN)[3]]
    with pytest.raises(TableError):
        delay.measure_cml(vectors, DESIGN)


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
def test_load_resistor_meets_its_value_with_heads():
    width, length, heads = delay.load_resistor(400.0, 1.0)
    assert (width, heads) == (1.0, pytest.approx(2 * 161.0 / 3, abs=0.05))
    total = delay.SHEET * length / (width - delay.WIDTH_LOSS) + heads
    assert total == pytest.approx(400.0, rel=2e-3)
    with pytest.raises(TableError):
        delay.load_resistor(50.0, 0.25)


def test_fingers_stay_within_the_reference_width():
    assert delay.fingers(23.2) == (5, 4.64)
    assert delay.fingers(5.0) == (1, 5.0)
    assert delay.fingers(5.01) == (2, 2.5)
