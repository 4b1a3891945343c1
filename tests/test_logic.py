import random
import statistics

import pytest

from wasrel import flow, logic
from wasrel.wakeup_stimulus import CYCLES, GUARD_PS, Clock, build

TT = Clock("tt", 16, 30.0, 20.877, 20.0)


# CLOCKS FILE
def test_clocks_file_reads(cases):
    clocks = logic.read_clocks(cases / "wakeup_clocks.json")
    assert [(clock.corner, clock.code) for clock in clocks] == [("tt", 16), ("ss_cold", 0), ("ff_hot", 31)]
    assert clocks[2].period_ns == pytest.approx(15.456)


def test_generated_clocks_record_reads(tmp_path):
    record = tmp_path / "model_clocks.json"
    record.write_text('{"generated_by": "make model-record", "clocks": '
                      '[{"corner": "tt", "code": 16, "start_ns": 80.0, "period_ns": 21.0, "jitter_ps": 15.0}]}')
    assert logic.read_clocks(record)[0].start_ns == pytest.approx(80.0)


def test_record_with_other_keys_fails(tmp_path):
    record = tmp_path / "model_clocks.json"
    record.write_text('{"clocks": [], "notes": "x"}')
    with pytest.raises(logic.LogicError, match="non-empty list"):
        logic.read_clocks(record)


@pytest.mark.parametrize("name, message", [
    ("clocks_negative_period.json", r"entry 1 \(ss_cold\): period_ns must be positive"),
    ("clocks_missing_jitter.json", r"entry 0 \(ff_hot\): missing \['jitter_ps'\]"),
    ("clocks_code_range.json", r"code 32 is outside the 5-bit trim range"),
    ("clocks_text_number.json", r"start_ns must be a finite number, got '30 ns'"),
    ("clocks_not_json.txt", r"is not JSON"),
    ("no_such_clocks.json", r"cannot read clocks file"),
])
def test_bad_clocks_file_fails_clearly(cases, name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_clocks(cases / name)


# BENCH RESULTS
def test_printed_count():
    assert logic.printed("checks = 100\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("text", ["checks = 100\n", "unknown_outputs = 1\nunknown_outputs = 0\n",
                                  "unknown_outputs = x\n", ""])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.printed(text, "unknown_outputs")


def test_bench_result_sums_clocks(cases):
    clocks = logic.read_clocks(cases / "wakeup_clocks.json")
    assert logic.bench_result(cases / "bench_result.json", clocks) == (600, 11297, 3)


@pytest.mark.parametrize("name", ["bench_result_garbled.json", "bench_result_no_checks.json", "no_such_result.json"])
def test_bad_bench_result_fails(cases, name):
    clocks = logic.read_clocks(cases / "wakeup_clocks.json")
    with pytest.raises(logic.LogicError):
        logic.bench_result(cases / name, clocks)


def test_bench_result_must_follow_clocks(cases):
    clocks = logic.read_clocks(cases / "wakeup_clocks.json")
    with pytest.raises(logic.LogicError, match="does not follow"):
        logic.bench_result(cases / "bench_result.json", clocks[::-1])


# STIMULUS
def clock_edges(schedule):
    return [(time, value) for time, name, value in schedule.events if name == "clk_raw"][1:]


def test_schedule_is_repeatable_and_ordered():
    first = build(TT, 40, random.Random(7))
    second = build(TT, 40, random.Random(7))
    assert first.events == second.events
    times = [time for time, _, _ in first.events]
    assert times == sorted(times)
    assert len(first.cases) == 40


def test_clock_stops_in_power_down():
    schedule = build(TT, 60, random.Random(3))
    pd = 1
    for time, name, value in schedule.events:
        if name == "pd":
            pd = value
        elif name == "clk_raw" and value == 1:
            assert pd == 0, f"clk_raw rises at {time} ps in power-down"


def test_wake_is_falling_edge_after_the_count():
    schedule = build(TT, 60, random.Random(5))
    edges = clock_edges(schedule)
    for case in schedule.cases:
        rises = [time for time, value in edges if value == 1 and time > case.release_ps]
        falls = [time for time, value in edges if value == 0 and time > rises[CYCLES - 1]]
        if case.wake_ps < case.stop_ps:
            assert case.wake_ps == falls[0]


def test_por_release_is_clear_of_rising_edges():
    schedule = build(TT, 80, random.Random(11))
    rises = [time for time, value in clock_edges(schedule) if value == 1]
    releases = [time for time, name, value in schedule.events if name == "por" and value == 0]
    assert releases
    assert all(abs(release - rise) > GUARD_PS for release in releases for rise in rises)


def test_jitter_gives_rms_period_spread():
    jittery = Clock("tt", 16, 30.0, 20.877, 500.0)
    rises = [time for time, value in clock_edges(build(jittery, 200, random.Random(2))) if value == 1]
    # Gaps across a power-down are not periods.
    periods = [later - earlier for earlier, later in zip(rises, rises[1:]) if later - earlier < 30000]
    assert len(periods) > 1000
    assert statistics.mean(periods) == pytest.approx(20877, abs=50)
    assert statistics.stdev(periods) == pytest.approx(500, rel=0.1)


# RUNS IN ICARUS
def test_counter_passes_bench_and_reset_test(cases, tmp_path, capsys):
    status = logic.main(["--clocks", str(cases / "wakeup_clocks.json"), "--work", str(tmp_path), "--cases", "20"])
    output = capsys.readouterr().out
    assert status == 0
    assert "unknown_outputs = 0" in output
    assert "failures = 0" in output


def test_compile_error_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", cases / "broken_wakeup.sv")
    status = logic.main(["--clocks", str(cases / "wakeup_clocks.json"), "--work", str(tmp_path)])
    assert status == 1


@pytest.mark.parametrize("bench", ["reset_no_count.sv", "reset_fatal.sv"])
def test_reset_test_without_count_or_crashed_fails(cases, tmp_path, monkeypatch, bench):
    monkeypatch.setattr(logic, "RESET_BENCH", cases / bench)
    with pytest.raises(logic.LogicError):
        logic.run_reset(tmp_path)


def test_missing_icarus_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = logic.main(["--clocks", str(cases / "wakeup_clocks.json"), "--work", str(tmp_path)])
    assert status == 1


def test_bad_clocks_file_stops_the_driver(cases, tmp_path, capsys):
    status = logic.main(["--clocks", str(cases / "clocks_negative_period.json"), "--work", str(tmp_path)])
    assert status == 1
    assert "period_ns must be positive" in capsys.readouterr().err


# FLOW REPORTS
def test_clean_route(cases):
    log = (cases / "flow_route.log").read_text()
    assert flow.route_violations(log, (cases / "flow_route_drc_clean.rpt").read_text()) == 0
    assert flow.antenna_violations(log) == 0


def test_route_violations_counted(cases):
    log = (cases / "flow_route_two.log").read_text()
    assert flow.route_violations(log, (cases / "flow_route_drc_two.rpt").read_text()) == 2


def test_route_log_and_report_must_agree(cases):
    with pytest.raises(flow.FlowError, match="counts 0 violations"):
        flow.route_violations((cases / "flow_route.log").read_text(), (cases / "flow_route_drc_two.rpt").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_klayout_report_by_rule(cases):
    rules = flow.drc_items((cases / "flow_drc.lyrdb").read_text())
    assert sum(rules.values()) == 13
    assert set(rules) <= flow.DENSITY_RULES
    spacing = flow.drc_items((cases / "flow_drc_spacing.lyrdb").read_text())
    assert spacing["M2.b"] == 1
    assert "M2.b" not in flow.DENSITY_RULES


@pytest.mark.parametrize("text", ["", "<report-database></report-database>"])
def test_unreadable_klayout_report_fails(cases, text):
    with pytest.raises(flow.FlowError):
        flow.drc_items(text)
    with pytest.raises(flow.FlowError):
        flow.drc_items((cases / "flow_drc_garbled.lyrdb").read_text())


def test_worst_slacks(cases):
    assert flow.worst_slacks((cases / "flow_sta.log").read_text()) == (pytest.approx(5.5192), pytest.approx(0.1071))


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_unconstrained.log"])
def test_bad_timing_report_fails(cases, name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks((cases / name).read_text())


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read(tmp_path / "6_drc.lyrdb")


def test_flow_needs_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path)]) == 1
