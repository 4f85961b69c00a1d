import dataclasses
import importlib.util
import math
import re
from pathlib import Path

import pytest

from benches.blocks import BlockError, parameters_from_logs
from putax.fit import FitError
from putax.model import Curve, Model, ModelError, Spectrum, constant, design_parameters, pair

CASES = Path(__file__).parent / "cases"
SPECTRA = {"noise_ib1": "ib1", "noise_ib2_a": "ib2_a", "noise_ib2_b": "ib2_b",
           "noise_ib2_difference": "ib2_diff", "noise_vth": "vth", "noise_comparator": "comp"}

# design values, as design_parameters() has them
IB2 = 5.5e-6
IB1 = 64 * IB2
C = 230e-15
SWING = 0.4
SHARED = IB1 / 2 * 40e-12
SLOW_START_PS = 40.0
DELAY_PS = 2000.0
BUFFERS_PS = 60.0


def texts():
    found = {name: (CASES / f"model_{name}.log").read_text() for name in ("statics", "comparators", "steering")}
    found.update({key: (CASES / f"model_{name}.txt").read_text() for key, name in SPECTRA.items()})
    return found


def model(**changes):
    return Model(dataclasses.replace(design_parameters(), **changes))


def slow_edge_ps(charge, second_edge_ps, capacitance=C):
    """Comparator output at the sequencer for a node on IB2 alone, from the design values."""
    return second_edge_ps + SLOW_START_PS + (capacitance * SWING - charge) / IB2 * 1e12 + DELAY_PS + BUFFERS_PS


# KNOWN ANSWERS
def test_design_gain_is_the_unit_ratio():
    result = Model(design_parameters()).fit()
    assert result["gain_pos"] == pytest.approx(64.0, abs=1e-6)
    assert result["gain_neg"] == pytest.approx(64.0, abs=1e-6)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert Model(design_parameters()).offset_ps() == pytest.approx(0.0, abs=1e-6)


def test_edges_and_count_of_a_100_ps_input():
    touta, toutb = Model(design_parameters()).comparator_edges(*pair(100))
    assert touta == pytest.approx(slow_edge_ps(SHARED + IB1 * 100e-12, 10050), abs=0.01)
    assert toutb == pytest.approx(slow_edge_ps(SHARED, 10050), abs=0.01)
    reading = Model(design_parameters()).reading(*pair(100))
    assert (reading.sign, reading.count, reading.over) == (1, 3, 0)


def test_unit_ratio_of_one_side():
    halved = model(ib2_a=constant(2 * IB2))
    assert halved.gain(1) == pytest.approx(32.0, abs=1e-6)
    assert halved.gain(-1) == pytest.approx(64.0, abs=1e-6)


def test_steering_charge_sets_the_gain():
    rows = design_parameters().steering
    scaled = tuple((dt, SHARED + (a - SHARED) * 0.98, b) if dt > 0 else (dt, a, b) for dt, a, b in rows)
    result = model(steering=scaled).fit()
    assert result["gain_pos"] == pytest.approx(64.0 * 0.98, abs=1e-6)
    assert result["gain_neg"] == pytest.approx(64.0, abs=1e-6)


def test_charge_at_every_input_is_an_offset():
    rows = tuple((dt, a + 1e-15, b) for dt, a, b in design_parameters().steering)
    shifted = model(steering=rows)
    assert shifted.gain(1) == pytest.approx(64.0, abs=1e-6)
    assert shifted.offset_ps() == pytest.approx(1e-15 / IB2 * 1e12 / 64, abs=1e-6)


def test_node_capacitance_moves_the_edges_not_the_gain():
    doubled = model(capacitance_slow_a=constant(2 * C), capacitance_slow_b=constant(2 * C))
    assert doubled.gain(1) == pytest.approx(64.0, abs=1e-6)
    touta, _ = doubled.comparator_edges(*pair(100))
    assert touta == pytest.approx(slow_edge_ps(SHARED + IB1 * 100e-12, 10050, 2 * C), abs=0.01)


def test_comparator_delay_is_an_offset():
    slower = model(delay_a=constant(2.1e-9), delay_b=constant(2e-9))
    assert slower.gain(1) == pytest.approx(64.0, abs=1e-6)
    assert slower.offset_ps() == pytest.approx(-100 / 64, abs=1e-6)


def test_kick_delays_the_second_comparator():
    kicked = model(kick_a=constant(-1e-3))
    late = 1e-3 / (IB2 / C) * 1e9
    assert kicked.output_ns(100) == pytest.approx(Model(design_parameters()).output_ns(100) + late, abs=1e-6)
    assert kicked.output_ns(-100) == pytest.approx(Model(design_parameters()).output_ns(-100), abs=1e-6)


def test_jitter_of_the_comparators_alone():
    frequency = (1e3, 1e9)
    silent = Spectrum(frequency, (0.0, 0.0))
    output = 1e-12
    quiet = model(temperature=0.0, noise_ib1=silent, noise_ib2_a=silent, noise_ib2_b=silent,
                  noise_ib2_difference=silent, noise_vth=silent, noise_comparator=Spectrum(frequency, (output, output)),
                  comparator_gain=10.0)
    volts = math.sqrt(output * (frequency[1] - frequency[0])) / 10.0
    expected = math.sqrt(2) * volts / (IB2 / C) / 64 * 1e12
    assert quiet.jitter_ps() == pytest.approx(expected, rel=1e-6)


def test_jitter_needs_spectra():
    with pytest.raises(ModelError):
        Model(design_parameters()).jitter_ps()


# OVER-RANGE AND MISSING EDGES
def test_five_ns_fires_the_leader_before_the_other_edge():
    touta, toutb = Model(design_parameters()).comparator_edges(*pair(5000))
    assert touta < pair(5000)[1]
    assert toutb == pytest.approx(slow_edge_ps(0.0, 12500), abs=0.01)
    reading = Model(design_parameters()).reading(*pair(5000))
    assert (reading.sign, reading.count, reading.over) == (1, 8, 1)


def test_half_ns_sets_over():
    reading = Model(design_parameters()).reading(*pair(500))
    assert (reading.sign, reading.over) == (1, 1)


def test_missing_edge_and_edge_in_precharge_read_alike():
    missing = Model(design_parameters()).comparator_edges(10000, None)
    early = Model(design_parameters()).comparator_edges(10000, 3000)
    assert missing[1] is None and early[1] is None
    assert missing[0] == pytest.approx(early[0])
    assert Model(design_parameters()).reading(10000, None).over == 1


def test_no_edges_no_comparator():
    assert Model(design_parameters()).comparator_edges(None, None) == (None, None)


def test_edge_before_the_frame_fails():
    with pytest.raises(ModelError):
        Model(design_parameters()).comparator_edges(-5.0, 100.0)


# SIGNS
def test_b_leading_swaps_the_sign_only():
    design = Model(design_parameters())
    assert design.output_ns(-100) == pytest.approx(-design.output_ns(100), abs=1e-9)
    reading = design.reading(*pair(-100))
    assert (reading.sign, reading.count, reading.over) == (0, 3, 0)


def test_swapped_steering_charges_are_seen():
    swapped = tuple((dt, b, a) for dt, a, b in design_parameters().steering)
    with pytest.raises(FitError):
        model(steering=swapped).fit()


# BLOCK-RUN LOGS
def test_logs_give_the_design_values():
    logged = Model(parameters_from_logs(texts()))
    assert logged.gain(1) == pytest.approx(64.0, abs=1e-4)
    assert logged.gain(-1) == pytest.approx(64.0, abs=1e-4)
    assert logged.comparator_edges(*pair(100)) == pytest.approx(Model(design_parameters()).comparator_edges(*pair(100)),
                                                                abs=0.01)


def test_halved_node_swing_in_the_logs_halves_the_gain():
    found = texts()

    def halved(match):
        return f"{match.group(1)}{1.2 - (1.2 - float(match.group(2))) / 2:.9e}"

    found["steering"] = re.sub(r"^(r[ab]_\d+\s*=\s*)(\S+)", halved, found["steering"], flags=re.MULTILINE)
    logged = Model(parameters_from_logs(found))
    assert logged.gain(1) == pytest.approx(32.0, abs=1e-3)
    assert logged.gain(-1) == pytest.approx(32.0, abs=1e-3)


@pytest.mark.parametrize("run", ["statics", "comparators", "steering", "noise_vth"])
def test_missing_log_fails(run):
    found = texts()
    del found[run]
    with pytest.raises(BlockError):
        parameters_from_logs(found)


def test_garbled_line_fails():
    found = texts()
    found["statics"] = found["statics"].replace("ib2_a_1000 = 5.5", "ib2_a_1000 = 5,5")
    with pytest.raises(BlockError):
        parameters_from_logs(found)


def test_missing_measure_fails():
    found = texts()
    found["comparators"] = "\n".join(line for line in found["comparators"].splitlines()
                                     if not line.startswith("fire_slow_b "))
    with pytest.raises(BlockError):
        parameters_from_logs(found)


def test_unbelievable_divider_noise_fails():
    found = texts()
    found["noise_vth"] = found["noise_vth"].replace("1.484795e-08", "1.484795e-10")
    with pytest.raises(BlockError):
        parameters_from_logs(found)


def test_curve_is_flat_beyond_its_ends():
    curve = Curve(((0.0, 1.0), (1.0, 3.0)))
    assert (curve(-1.0), curve(0.5), curve(2.0)) == (1.0, 2.0, 3.0)
    with pytest.raises(ModelError):
        Curve(((1.0, 0.0), (0.0, 1.0)))


# RECORDS
def records_script():
    path = Path(__file__).parent.parent / "studies" / "model_records.py"
    spec = importlib.util.spec_from_file_location("model_records", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_count_thresholds_of_the_design():
    # A fires at 27547.27 - 63.5 dt and B at 27547.27 + 0.5 dt (ps), so count n
    # needs A before the sample at 28000 - 2000 n. From 241.36 ps the leading
    # node is below VTH when the slow ramp starts, and its comparator fires at once.
    expected = [(27547.27 - 28000 + 2000 * count) / 63.5 for count in range(1, 8)]
    expected.append((C * SWING - SHARED) / IB1 * 1e12)
    rows = records_script().thresholds(Model(design_parameters()))
    assert [count for count, _ in rows] == list(range(1, 9)) * 2
    assert [float(lead) for _, lead in rows[:8]] == pytest.approx(expected, abs=0.02)
    assert [-float(lead) for _, lead in rows[8:]] == pytest.approx(expected, abs=0.02)


def test_transfer_spans_the_records_range():
    rows = records_script().transfer(Model(design_parameters()))
    assert len(rows) == 1000
    assert (float(rows[0][0]), float(rows[-1][0])) == (-250.0, 250.0)
    assert [row[2] for row in (rows[0], rows[-1])] == [0, 1]


def test_offsets_of_the_samples_are_collected(tmp_path):
    for sample, offset in ((1, 2.5), (2, -1.25)):
        folder = tmp_path / "spec" / "records" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"gain_pos = 63.0\noffset_ps = {offset}\n")
    target = tmp_path / "offset_spread.csv"
    records_script().collect(str(tmp_path), str(target))
    assert target.read_text().split() == ["sample,offset_ps", "1,2.500", "2,-1.250"]


def test_a_sample_without_its_offset_fails(tmp_path):
    folder = tmp_path / "spec" / "records" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_pos = 63.0\n")
    with pytest.raises(SystemExit):
        records_script().collect(str(tmp_path), str(tmp_path / "offset_spread.csv"))
