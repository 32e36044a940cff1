import pytest

from benches.logic import GROUPS, group_failures


def case_line(case, failures):
    verdict = "pass" if failures == 0 else "FAIL"
    return f"case {case:<16} N=12 nominal {verdict} failures={failures} model=0 lock_us=15.00"


def bench_text(counts):
    lines = [case_line(case, counts.get(case, 0)) for case in GROUPS]
    return "\n".join(lines) + "\n"


def test_cases_add_into_their_groups():
    text = bench_text({"cal_error": 1, "cal_reach": 2, "frequency_step": 112})
    groups = group_failures(text, 115)
    assert groups["cal_error"] == 3
    assert groups["loss_of_lock"] == 112
    assert sum(groups.values()) == 115
    assert groups["reference"] == 0


def test_reach_case_is_not_counted_elsewhere():
    groups = group_failures(bench_text({"cal_reach": 4}), 4)
    assert groups == {**dict.fromkeys(groups, 0), "cal_error": 4}


def test_total_that_disagrees_fails():
    with pytest.raises(SystemExit):
        group_failures(bench_text({"cal_reach": 2}), 1)


def test_missing_group_fails():
    text = "\n".join(case_line(case, 0) for case in GROUPS if GROUPS[case] != "cal_error")
    with pytest.raises(SystemExit):
        group_failures(text, 0)


def test_garbled_case_line_fails():
    text = bench_text({}) + "case cal_reach N=8 pass\n"
    with pytest.raises(SystemExit):
        group_failures(text, 0)


def test_verdict_against_count_fails():
    text = bench_text({}).replace("cal_reach        N=12 nominal pass failures=0",
                                  "cal_reach        N=12 nominal pass failures=3")
    assert "failures=3" in text
    with pytest.raises(SystemExit):
        group_failures(text, 3)


def test_drift_cases_count_in_the_drift_group():
    groups = group_failures(bench_text({"drift_walk": 3, "drift_end": 2}), 5)
    assert groups["drift"] == 5
    assert groups["cal_error"] == 0
    assert groups["loss_of_lock"] == 0
