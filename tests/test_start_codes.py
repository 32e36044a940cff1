import re
import subprocess

import pytest

from benches import start_codes
from benches.start_codes import StartCodeError, ring_frequency


class FakeRing:
    def circuit(self, band, int_code):
        return ["* ring"]


class FakeSpice:
    """ngspice in place: a ring at ring_hz gives its frequency when the run reaches its ninth rise."""

    def __init__(self, ring_hz, code=0):
        self.ring_hz = ring_hz
        self.code = code
        self.stops = []

    def __call__(self, command, cwd, capture_output, text):
        with open(command[-1]) as handle:
            stop = float(re.search(r"^tran \S+ (\S+)", handle.read(), re.M).group(1))
        self.stops.append(stop)
        found = f"ring_hz = {self.ring_hz:.6e}\n" if stop * self.ring_hz >= 9.5 else ""
        return subprocess.CompletedProcess(command, self.code, found, "")


@pytest.fixture
def spice(monkeypatch):
    def install(ring_hz, code=0):
        fake = FakeSpice(ring_hz, code)
        monkeypatch.setattr(start_codes.subprocess, "run", fake)
        return fake
    return install


def test_ring_at_its_guess_takes_one_run(spice, tmp_path):
    fake = spice(610e6)
    assert ring_frequency(FakeRing(), str(tmp_path), 16, 512, 600e6) == pytest.approx(610e6)
    assert len(fake.stops) == 1


def test_slow_ring_is_run_again_longer(spice, tmp_path):
    fake = spice(170e6)
    assert ring_frequency(FakeRing(), str(tmp_path), 0, 512, 600e6) == pytest.approx(170e6)
    assert len(fake.stops) == 3
    assert fake.stops[2] == pytest.approx(4 * fake.stops[0], rel=1e-3)


def test_ring_past_the_slowest_bound_fails(spice, tmp_path):
    fake = spice(40e6)
    with pytest.raises(StartCodeError, match="down to 75 MHz, 1/8 of the target"):
        ring_frequency(FakeRing(), str(tmp_path), 0, 512, 600e6)
    assert len(fake.stops) == 4


def test_failed_run_is_not_widened(spice, tmp_path):
    fake = spice(600e6, code=1)
    with pytest.raises(StartCodeError, match="ngspice failed"):
        ring_frequency(FakeRing(), str(tmp_path), 0, 512, 600e6)
    assert len(fake.stops) == 1
