import shutil
import subprocess
from pathlib import Path

import pytest

from benches import flow, logic, power
from benches.cosim import BenchError, pair

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


class LinearModel:
    """Ideal gain 64, 25 ns from the second edge to the trailing output, 400 ps on IB1 alone to fire."""

    def comparator_edges(self, ina, inb):
        ina, inb = (None if edge is None or edge < 6100 else edge for edge in (ina, inb))
        if ina is None or inb is None:
            return (None if ina is None else ina + 400, None if inb is None else inb + 400)
        first, second = min(ina, inb), max(ina, inb)
        trailing = second + 25000
        leading = max(trailing - 64 * (second - first), first + 400)
        return (leading, trailing) if ina < inb else (trailing, leading)


class FixedModel:
    def __init__(self, *edges):
        self.edges = edges

    def comparator_edges(self, ina, inb):
        return self.edges


def patched_sequencer(folder, patch):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder / "rtl" / "putax_seq.sv"


def placed_plan():
    plan = logic.build_plan()
    for frame in plan.frames:
        logic.place(frame, LinearModel())
    return plan


# RESET TEST
def test_reset_test_finds_no_unknown_in_the_design(tmp_path):
    assert logic.reset_test(ROOT / logic.SEQUENCER, tmp_path) == []


def test_reset_test_sees_a_register_left_without_reset(tmp_path):
    sequencer = patched_sequencer(tmp_path, CASES / "logic_count_without_reset.patch")
    unknowns = logic.reset_test(sequencer, tmp_path)
    assert len(unknowns) > 0
    assert {bit.split("[")[0] for _, bit, _ in unknowns} == {"count"}


# LOGIC BENCH
def test_bench_passes_the_design_with_a_linear_model(tmp_path):
    plan = placed_plan()
    failures, strobes = logic.logic_bench(ROOT / logic.SEQUENCER, tmp_path, plan)
    assert failures == []
    assert strobes == sum(frame.complete for frame in plan.frames)


def test_bench_catches_the_window_counter_left_uncleared(tmp_path):
    sequencer = patched_sequencer(tmp_path, ROOT / "tests" / "faults" / "window_not_cleared.patch")
    failures, _ = logic.logic_bench(sequencer, tmp_path, placed_plan())
    assert {output for _, _, output, _, _ in failures} >= {"count"}


def test_bench_catches_a_sync_edge_detector_that_never_rearms(tmp_path):
    source = (ROOT / logic.SEQUENCER).read_text()
    broken = source.replace("assign sync_enable = sync_sync[1] ^ sync_last;", "assign sync_enable = sync_sync[1];")
    assert broken != source
    sequencer = tmp_path / "putax_seq.sv"
    sequencer.write_text(broken)
    failures, _ = logic.logic_bench(sequencer, tmp_path, placed_plan())
    assert failures


# EXPECTED OUTPUTS
def test_valid_and_results_in_cycle_24_only():
    plan = logic.Plan()
    frame = plan.convert("+80 ps", pair(80))
    logic.place(frame, LinearModel())
    lines, labels = logic.stimulus(plan)
    checks = {time: values for time, kind, _, values in lines if kind == logic.CHECK}
    reading = [frame.reading.sign, frame.reading.count, frame.reading.over]
    assert reading == [1, 3, 0]
    assert checks[48000] == [0, 0, 0, 0, 0]       # cycle 23
    assert checks[50000] == [0, 1] + reading      # cycle 24
    assert checks[52000] == [1, 0] + reading      # next frame, cycle 0
    assert [checks[2000 + 2000 * cycle][0] for cycle in range(5)] == [1, 1, 1, 0, 0]


def test_sync_restarts_on_the_third_clock_edge():
    plan = logic.Plan()
    plan.sync_restart("cut", 15000)
    # SYNC at 16 ns; the edges after it are at 17, 19 and 21 ns.
    assert logic.edge_time(plan.frames[0].ends) == 21000
    assert not plan.frames[0].complete


def test_reset_frame_ends_on_the_first_edge_after_release():
    plan = logic.Plan()
    plan.reset_in_frame("cut", pair(80), 26500, 6000)
    assert logic.edge_time(plan.frames[0].ends) == 35000
    assert plan.resets[-1] == (27500, 33500)


# EDGE PLACEMENT
def test_margin_is_the_closest_approach_in_either_order():
    assert logic.margin([30100, 35900], 24) == 100
    assert logic.margin([35900, 30100], 24) == 100
    assert logic.margin([None, 33000], 24) == 1000
    assert logic.margin([None, None], 24) == float("inf")


def test_margin_includes_the_edge_that_closes_the_frame():
    assert logic.margin([49950], 25) == 50
    assert logic.margin([49950], 24) == 1950


def test_edges_on_a_clock_edge_are_moved_clear():
    frame = logic.Plan().convert("+80 ps", pair(80))

    class OnTheClock:
        def comparator_edges(self, ina, inb):
            return ina + 19960, inb + 20000 - 40 - 5000

    logic.place(frame, OnTheClock())
    assert frame.shift != 0
    assert logic.margin([frame.touta, frame.toutb], 25) >= logic.MIN_MARGIN


def test_edges_that_no_shift_can_clear_fail():
    frame = logic.Plan().convert("+80 ps", pair(80))
    with pytest.raises(BenchError):
        logic.place(frame, FixedModel(30000.0, 35000.0))


def test_a_comparator_after_the_frame_is_dropped():
    frame = logic.Plan().convert("late", pair(80))
    logic.place(frame, FixedModel(30500.0, 50500.0))
    assert (frame.touta, frame.toutb) == (30500, None)
    assert frame.reading.over == 1


def test_a_model_answer_of_the_wrong_shape_fails():
    frame = logic.Plan().convert("+80 ps", pair(80))
    with pytest.raises(BenchError):
        logic.place(frame, FixedModel(30500.0, 35500.0, 40500.0))


# LOG PARSING
PLAYER_LOG = """FAIL 50000 12 count 2 3
FAIL 50000 12 over 1 0
lines = 40
checks = 30
valid_strobes = 1
failures = 2
"""


def test_player_log_known_answer():
    failures, strobes = logic.parse_player_log(PLAYER_LOG, 40, 30)
    assert failures == [(50000, 12, "count", "2", 3), (50000, 12, "over", "1", 0)]
    assert strobes == 1


def test_player_log_with_an_unknown_output():
    log = PLAYER_LOG.replace("FAIL 50000 12 over 1 0", "FAIL 50000 12 over x -1")
    failures, _ = logic.parse_player_log(log, 40, 30)
    assert failures[1] == (50000, 12, "over", "x", -1)


@pytest.mark.parametrize("log", [
    "",
    PLAYER_LOG.replace("failures = 2", "failures = 3"),
    PLAYER_LOG.replace("failures = 2", "failures = two"),
    PLAYER_LOG.replace("checks = 30", "checks = 29"),
    PLAYER_LOG.replace("lines = 40\n", ""),
    PLAYER_LOG.replace("FAIL 50000 12 count 2 3", "FAIL 50000 count 2"),
    "ERROR stimulus line 3 is garbled\n" + PLAYER_LOG,
])
def test_bad_player_logs_fail(log):
    with pytest.raises(BenchError):
        logic.parse_player_log(log, 40, 30)


RESET_LOG = """UNKNOWN 1001 count[0] x
UNKNOWN 1001 count[3] x
checks = 59
reset_unknowns = 2
"""


def test_reset_log_known_answer():
    assert logic.parse_reset_log(RESET_LOG) == [(1001, "count[0]", "x"), (1001, "count[3]", "x")]


@pytest.mark.parametrize("log", [
    "",
    RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = 1"),
    RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = 2.0"),
    RESET_LOG.replace("checks = 59", "checks = 0"),
    RESET_LOG.replace("UNKNOWN 1001 count[3] x", "UNKNOWN count x"),
])
def test_bad_reset_logs_fail(log):
    with pytest.raises(BenchError):
        logic.parse_reset_log(log)


# FLOW REPORTS
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def test_routing_and_antenna_counts_are_the_last_ones():
    assert flow.routing_violations(ROUTE_LOG) == 0
    assert flow.routing_violations("[INFO DRT-0199]   Number of violations = 0.\n"
                                   "[INFO DRT-0199]   Number of violations = 3.\n") == 3
    assert flow.antenna_violations(ROUTE_LOG) == (2, 3)


@pytest.mark.parametrize("reader", [flow.routing_violations, flow.antenna_violations])
def test_missing_route_counts_fail(reader):
    with pytest.raises(BenchError):
        reader("[INFO DRT-0195] Start detailed routing.\n")


DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
  </category>
  <category>
   <name>AFil.g2/g3</name>
   <description>Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00</description>
  </category>
 </categories>
 <items>
  <item><category>'M1.j/k'</category><values><value>polygon: (0,0;1,0;1,1)</value></values></item>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>
  <item><category>'M1.b'</category><values><value>edge-pair: (2,0;3,0)</value></values></item>
  <item><category>'AFil.g2/g3'</category><values><value>polygon: (0,0;1,0;1,1)</value></values></item>
 </items>
</report-database>
"""


def test_drc_items_split_into_block_and_chip_rules():
    block, chip = flow.drc_violations(DRC_REPORT)
    assert block == {"M1.b": 2}
    assert chip == {"M1.j/k": 1, "AFil.g2/g3": 1}


@pytest.mark.parametrize("report", [
    "",
    DRC_REPORT.replace("</report-database>", ""),
    DRC_REPORT.replace("<item><category>'M1.b'", "<item><category>'M9.z'", 1),
])
def test_bad_drc_reports_fail(report):
    with pytest.raises(BenchError):
        flow.drc_violations(report)


NETLIST = """ sg13g2_inv_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sg13g2_buf_1 input1 (.A(net28),
    .X(net1));
"""
STA_LOG = """Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
corner = slow
setup_slack_ns = 0.2652
hold_slack_ns = -0.0100
"""


def test_sta_known_answer():
    assert flow.parse_sta(STA_LOG, "slow", NETLIST) == (0.2652, -0.01)


@pytest.mark.parametrize("log", [
    "",
    STA_LOG.replace("corner = slow", "corner = fast"),
    STA_LOG.replace("hold_slack_ns = -0.0100\n", ""),
    STA_LOG.replace("0.2652", "0.26.52"),
    STA_LOG.replace(" clkload0/Y", " input1/X"),
    STA_LOG.replace("Found 0 partially", "Found 2 partially"),
    STA_LOG.replace("Found 1 unannotated drivers.\n clkload0/Y\n", ""),
    "Warning: There is 1 unconstrained endpoint.\n" + STA_LOG,
])
def test_bad_sta_logs_fail(log):
    with pytest.raises(BenchError):
        flow.parse_sta(log, "slow", NETLIST)


# POWER REPORT
POWER_LOG = """Annotated 352 pin activities.
vcd           352
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.81e-04   2.08e-05   1.35e-08   8.01e-04  77.4%
----------------------------------------------------------------
Total                  8.97e-04   1.38e-04   2.48e-08   1.04e-03 100.0%
                          86.6%      13.4%       0.0%
"""


def test_power_known_answer():
    assert power.parse_power(POWER_LOG) == pytest.approx(1.04e-3)


@pytest.mark.parametrize("log", [
    "",
    POWER_LOG.replace("Annotated 352", "Annotated 0"),
    POWER_LOG.replace("unannotated     0", "unannotated     4"),
    POWER_LOG.replace("1.04e-03 100.0%", "1.04e-03"),
    POWER_LOG.replace("1.04e-03 100.0%", "1.04e-0.3 100.0%"),
    "Warning: clock clk vcd period 4.00 differs from SDC clock period 2.00\n" + POWER_LOG,
])
def test_bad_power_reports_fail(log):
    with pytest.raises(BenchError):
        power.parse_power(log)


def test_replay_drives_the_run_and_checks_its_outputs():
    waves = {f"{name}_d": [(0.0, "0")] for name in logic.SIGNALS + ["pre", "sign", "over", "valid"]}
    waves["rstn_d"] = [(0.0, "0"), (501.0, "1")]
    waves["touta_d"] = [(0.0, "0"), (29670.4, "1")]
    waves["pre_d"] = [(0.0, "0"), (1100.0, "1"), (7100.0, "0")]
    waves.update({f"count{bit}_d": [(0.0, "0")] for bit in range(4)})
    waves["count1_d"] = [(0.0, "0"), (49100.0, "1")]
    waves["count0_d"] = [(0.0, "x"), (1100.0, "1")]
    lines = power.replay_stimulus(waves, 52000)
    drives = [(time, values[:2]) for time, kind, _, values in lines if kind == logic.DRIVE]
    checks = {time: values for time, kind, _, values in lines if kind == logic.CHECK}
    assert (501, [0, 1]) in drives and (29670, [2, 1]) in drives
    assert sorted(checks) == list(range(2000, 52000, 2000))
    assert checks[2000] == [1, 0, 0, 1, 0]
    assert checks[8000] == [0, 0, 0, 1, 0]
    assert checks[50000] == [0, 0, 0, 3, 0]


def test_replay_without_a_port_fails():
    with pytest.raises(BenchError):
        power.replay_stimulus({"rstn_d": [(0.0, "0")]}, 52000)
