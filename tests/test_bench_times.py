from tools import bench_times


def test_command_bench_times_and_unrecorded_ones(cases, capsys):
    folder = cases / "bench_times"
    assert bench_times.main(folder / "command.toml", folder / "run") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ring tt 1.5 1.4" in lines
    assert "ring ss_hot not recorded not recorded" in lines
    assert not any(line.startswith("quadrature") for line in lines)


def test_deck_benches_alone_have_no_times(cases, capsys):
    folder = cases / "bench_times"
    assert bench_times.main(folder / "deck_only.toml", folder / "run") == 0
    assert "no command bench" in capsys.readouterr().out


def test_command_bench_without_log_fails(cases, capsys):
    folder = cases / "bench_times"
    assert bench_times.main(folder / "missing.toml", folder / "run") == 1
    assert "loop - no log no log" in capsys.readouterr().out
