import pytest

from benches import flow


@pytest.fixture
def reports(cases):
    folder = cases / "flow"
    return {name: (folder / name).read_text() for name in
            ("slow.rpt", "fast.rpt", "typical.rpt", "route.log", "route_left.log",
             "route_drc_clean.rpt", "route_drc_left.rpt", "logic_power.txt")}


# SLACK
def test_corner_slacks_known_answer(reports):
    assert flow.corner_slacks(reports["slow.rpt"]) == (0.207, 0.226)
    assert flow.corner_slacks(reports["fast.rpt"]) == (2.751, 0.114)


def test_worst_of_two_corners_in_both_orders(reports):
    slow, fast = reports["slow.rpt"], reports["fast.rpt"]
    for ordered in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold, slacks = flow.worst_slacks(ordered)
        assert setup == 0.207
        assert hold == 0.114
        assert slacks["fast"] == (2.751, 0.114)


def test_negative_slack_keeps_its_sign(reports):
    late = reports["fast.rpt"].replace("worst slack min 0.114", "worst slack min -0.114")
    _, hold, _ = flow.worst_slacks({"slow": reports["slow.rpt"], "fast": late})
    assert hold == -0.114


@pytest.mark.parametrize("edit", [
    ("worst slack max 0.207\n", ""),
    ("worst slack min 0.226", "worst slack min INF"),
    ("worst slack max 0.207", "worst slack max 0.207\nworst slack max 0.150"),
    ("worst slack max 0.207", "worst slack max 0,207"),
    ("Parasitics from 6_final.spef\n", ""),
    ("Found 0 partially unannotated drivers.", "Found 3 partially unannotated drivers."),
])
def test_garbled_corner_report_fails(reports, edit):
    text = reports["slow.rpt"].replace(*edit)
    assert text != reports["slow.rpt"]
    with pytest.raises(SystemExit):
        flow.worst_slacks({"slow": text, "fast": reports["fast.rpt"]})


def test_no_corner_fails():
    with pytest.raises(SystemExit):
        flow.worst_slacks({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.read(str(tmp_path / "almquad_slow.rpt"))


# ROUTING
def test_clean_routing(reports):
    assert flow.route_violations(reports["route.log"], reports["route_drc_clean.rpt"]) == 0


def test_last_counts_after_antenna_repair(reports):
    assert flow.route_violations(reports["route_left.log"], reports["route_drc_left.rpt"]) == 3


def test_drc_report_that_disagrees_fails(reports):
    with pytest.raises(SystemExit):
        flow.route_violations(reports["route.log"], reports["route_drc_left.rpt"])


@pytest.mark.parametrize("cut", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_routing_log_without_count_fails(reports, cut):
    text = "\n".join(line for line in reports["route.log"].splitlines() if not line.startswith(cut))
    with pytest.raises(SystemExit):
        flow.route_violations(text, reports["route_drc_clean.rpt"])


# LAYOUT AND POWER
def test_layout_and_power_known_answer(reports):
    assert flow.layout_figures(reports["typical.rpt"]) == (71976.5, 3164)
    assert flow.power_mw(reports["typical.rpt"]) == pytest.approx(3.441269, rel=1e-6)


@pytest.mark.parametrize("edit", [
    ("Total                2.461659e-03", "Total                4.461659e-03"),
    ("Total ", "Sum "),
    ("Core area 71976.5 um^2\n", ""),
    ("Cells 3164", "Cells many"),
])
def test_garbled_typical_report_fails(reports, edit):
    text = reports["typical.rpt"].replace(*edit)
    assert text != reports["typical.rpt"]
    with pytest.raises(SystemExit):
        flow.layout_figures(text)
        flow.power_mw(text)


# COMMITTED POWER
def power_file(tmp_path, text):
    path = tmp_path / "logic_power.txt"
    path.write_text(text)
    return str(path)


def test_committed_power_and_its_drift(reports, tmp_path):
    committed = flow.committed_power(power_file(tmp_path, reports["logic_power.txt"]))
    assert committed == 3.441
    assert flow.power_drift(3.441269, committed) < 0.001
    assert flow.power_drift(3.441 * 1.06, committed) == pytest.approx(0.06)
    assert flow.power_drift(3.441 * 0.94, committed) == pytest.approx(0.06)


def test_written_file_reads_back(tmp_path):
    assert flow.committed_power(power_file(tmp_path, flow.power_file_text(3.4412))) == 3.441


@pytest.mark.parametrize("text", [
    "logic_power_mw = 3.441\n",
    "# generated\nlogic_power_mw = 3.441\nlogic_power_mw = 3.5\n",
    "# generated\nlogic_power = 3.441\n",
    "# generated\n",
])
def test_garbled_power_file_fails(text, tmp_path):
    with pytest.raises(SystemExit):
        flow.committed_power(power_file(tmp_path, text))
