import json
import shutil
from pathlib import Path

import pytest

from benches import logic_bench
from benches.logic import cases, driver
from model import plant as plant_model

CASES = Path(__file__).resolve().parent / "cases"


# the bench's expectations

def test_trim_rule_follows_the_model():
    # scale 19/16 at band 7: 49 counts give 58.2 at code 0 weight 25/32... nearest 63 at code 5
    assert cases.trim_rule(49, 7, 63) == (5, False)
    assert cases.trim_rule(49, 7, 20) == (0, True)
    assert cases.trim_rule(49, 7, 200) == (7, True)
    # more counts need a lower code; band 15's coarse scale 25/16 needs less again
    assert cases.trim_rule(60, 7, 63)[0] < cases.trim_rule(40, 7, 63)[0]
    assert cases.trim_rule(49, 15, 63)[0] < cases.trim_rule(49, 7, 63)[0]
    assert cases.trim_rule(0, 7, 63) == (7, True)


def test_band_within_picks_the_nearest_both_ways():
    frequencies = [2.4e9 + (7 - band) * 23e6 for band in range(16)]
    assert cases.nearest_band(frequencies) == 7
    shifted = [frequency + 15e6 for frequency in frequencies]
    assert cases.nearest_band(shifted) == 8
    assert cases.band_within(shifted, 8)
    assert not cases.band_within(shifted, 7)
    lowered = [frequency - 15e6 for frequency in frequencies]
    assert cases.nearest_band(lowered) == 6
    assert not cases.band_within(lowered, 7)
    # two counts of the pair either side of a boundary allow either band
    near = [frequency + 11.5e6 - 1e6 for frequency in frequencies]
    assert cases.band_within(near, 7) and cases.band_within(near, 8)
    assert cases.boundaries(frequencies)[7] == pytest.approx(2.4e9 - 11.5e6)


def test_search_trials_against_the_counts():
    frequencies = [2.4e9 + (7 - band) * 23e6 + 4e6 for band in range(16)]
    # 8 below, 4 above, 6 above, 7 above: trials 8, 4, 6, 7
    good = 8 | 4 << 4 | 6 << 8 | 7 << 12
    assert cases.search_consistent(good, frequencies)
    assert not cases.search_consistent(8 | 12 << 4 | 10 << 8 | 11 << 12, frequencies)
    assert not cases.search_consistent(7 | 4 << 4 | 6 << 8 | 7 << 12, frequencies)
    # a band within a count of the goal may go either way
    close = list(frequencies)
    close[8] = 2.4e9 + 2e6
    assert cases.search_consistent(8 | 12 << 4 | 10 << 8 | 9 << 12, close)
    assert cases.search_consistent(8 | 4 << 4 | 6 << 8 | 7 << 12, close)


def test_watch_decodes_every_field():
    raw = (7 << 15) | (1 << 14) | (1 << 12) | (1 << 11) | (2 << 9) | (1 << 8) | (9 << 3) | 5
    watch = driver.Watch(raw)
    assert (watch.state, watch.lock, watch.cal_fail, watch.osc_en, watch.hold) == (7, True, False, True, True)
    assert (watch.sel, watch.pump_en, watch.pfd_en, watch.band, watch.trim) == (2, True, False, 9, 5)
    assert watch.controls() == plant_model.Controls(osc_en=True, hold=True, sel=2, pump_en=True, band=9, trim=5)
    assert driver.Watch(1 << 7).pfd_en and driver.Watch(1 << 13).cal_fail


# the bench's own parsing

def test_case_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plant_model.CaseError):
        logic_bench.case_files(tmp_path)
    shutil.copy(CASES / "logic_tt_27C_1v80.json", tmp_path / "logic_tt_27C_1v80.json")
    assert logic_bench.case_files(tmp_path) == [tmp_path / "logic_tt_27C_1v80.json"]
    (tmp_path / "logic_ss_m40C_1v89.json").write_text('{"corner": "ss_m40C_1v89", "bands": {}')
    with pytest.raises(plant_model.CaseError):
        logic_bench.case_files(tmp_path)
    (tmp_path / "logic_ss_m40C_1v89.json").write_text(json.dumps({"corner": "ss_m40C_1v89"}))
    with pytest.raises(plant_model.CaseError):
        logic_bench.case_files(tmp_path)


def result(name, passed=True, error=None, **figures):
    return {"name": name, "passed": passed, "error": error, "problems": [] if passed else ["wrong"],
            "notes": [], "figures": figures, "cpu_s": 0.1, "sim_us": 10.0}


def test_cal_fail_flag_needs_both_cases():
    high, low = result("out_of_reach_high", cal_fail=1), result("out_of_reach_low", cal_fail=1)
    assert logic_bench.cal_fail_flag([high, low, result("drift")]) == 1
    assert logic_bench.cal_fail_flag([high]) == 0
    assert logic_bench.cal_fail_flag([result("out_of_reach_high", False, cal_fail=0), low]) == 0
    assert logic_bench.cal_fail_flag([high, result("out_of_reach_low", False, cal_fail=1)]) == 0
    assert logic_bench.cal_fail_flag([]) == 0


def test_case_lines_say_pass_fail_or_could_not_run():
    assert logic_bench.describe(result("drift", slipped_periods=0.1)) == "case drift: pass (slipped_periods 0.1)"
    assert logic_bench.describe(result("drift", False)).startswith("case drift: FAIL (wrong")
    line = logic_bench.describe(result("drift", False, error="CaseError: no file"))
    assert line == "case drift: could not run (CaseError: no file)"
    assert " = " not in logic_bench.describe(result("cold_start_tt", band=7, trim=5))


def test_results_must_be_whole(tmp_path):
    from benches.logic import runner

    path = tmp_path / "logic_results.jsonl"
    with pytest.raises(runner.RunnerError):
        runner.read_results(path)
    lines = [json.dumps(result("drift")), json.dumps(result("manual", False))]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(runner.RunnerError):
        runner.read_results(path)
    path.write_text("\n".join(lines + [json.dumps({"name": runner.END})]) + "\n")
    assert [entry["name"] for entry in runner.read_results(path)] == ["drift", "manual"]
    path.write_text("\n".join([lines[0][:-5], json.dumps({"name": runner.END})]) + "\n")
    with pytest.raises(runner.RunnerError):
        runner.read_results(path)
    path.write_text("\n".join([json.dumps({"name": "drift"}), json.dumps({"name": runner.END})]) + "\n")
    with pytest.raises(runner.RunnerError):
        runner.read_results(path)
