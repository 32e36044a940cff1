import importlib.util
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from tools.jitter import band_power, edge_jitter, frequency_noise, time_interval_error, welch  # noqa: E402
from tools.model_figures import run_bench  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

F_REF = 50e6
RATIO = 12
EDGE_STRIDE = 4            # ring rising edges a recorded edge
CYCLES = 2 ** 17           # reference cycles of injected noise
SETTLE_CYCLES = 2 ** 12    # left out while the loop takes up the noise
SEGMENT = 2 ** 15          # recorded edges a Welch segment, 4.6 kHz bins
MIN_SEGMENTS = 8
SEED = 1801
RING_SOURCES = ("ring", "bias_chain", "replica", "proportional")


def noise_bench(folder):
    """benches/noise.py, loaded so that its decks go to folder."""
    os.makedirs(folder, exist_ok=True)
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    return module


# INJECTED SEQUENCES

def noise_sequences(f, s_y, gate, cycles, seed):
    """Ring frequency noise held for each reference period, and reference edge delays (s)."""
    y = frequency_noise(f, s_y, cycles, 1 / F_REF, seed)
    f = np.asarray(f, dtype=float)
    level = np.asarray(gate, dtype=float)[f < F_REF / 2]
    if len(level) == 0 or not np.allclose(level, level[0], rtol=1e-9, atol=0):
        raise WaveformError("divider and sampler density is not flat below half the reference rate")
    return y, edge_jitter(level[0], cycles, F_REF, seed + 1)


# MODEL RUNS

def read_edges(path):
    try:
        with open(path) as handle:
            rows = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return np.array(rows, dtype=float) * 1e-12
    except ValueError:
        raise WaveformError(f"{path}: not one number a line") from None


def run_model(binary, params, folder, name, noise_path, cycles, extra=()):
    """One noise run of the model bench: what it printed, the recorded edges (s) and its CPU time (s)."""
    edges_path = os.path.join(folder, name + "_edges.txt")
    arguments = [f"+noise_file={noise_path}", f"+edges={edges_path}", *extra]
    run, _, cpu = run_bench(binary, folder, name, "noise", RATIO, params, arguments)
    missing = {"noise_cycles", "lock_drops"} - set(run)
    if missing:
        raise WaveformError(f"model {name} run printed no {', '.join(sorted(missing))}")
    if run["noise_cycles"] != cycles:
        raise WaveformError(f"model {name} run used {run['noise_cycles']:g} of {cycles} noise cycles")
    edges = read_edges(edges_path)
    expected = cycles * RATIO // EDGE_STRIDE
    if len(edges) < expected - RATIO:
        raise WaveformError(f"model {name} run recorded {len(edges)} edges, {expected} expected")
    return run, edges, cpu


def jitter_ps(edges):
    """Random jitter of the recorded edges over the budget's band, the settling cycles left out."""
    period, tie = time_interval_error(edges[SETTLE_CYCLES * RATIO // EDGE_STRIDE:])
    segments = (len(tie) - SEGMENT) // (SEGMENT // 2) + 1
    if segments < MIN_SEGMENTS:
        raise WaveformError(f"{len(tie)} edges give {segments} Welch segments, {MIN_SEGMENTS} needed")
    f, s = welch(tie, 1 / period, SEGMENT)
    return math.sqrt(band_power(f, s)) * 1e12


def injected_jitter(binary, params, folder, f, s_y, gate, cycles=CYCLES, seed=SEED):
    """Jitter of the model locked at N = 12 with the ring noise s_y (1/Hz) and the reference jitter gate
    (s^2/Hz) injected, with the integral path live and then frozen on the same sequences.

    bb_jitter is zero, so the sampler decides on the injected jitter itself.
    """
    os.makedirs(folder, exist_ok=True)
    params = {**params, "bb_jitter": 0.0}
    y, delay = noise_sequences(f, s_y, gate, cycles, seed)
    noise_path = os.path.join(folder, "noise.txt")
    np.savetxt(noise_path, np.column_stack([y, delay]), fmt="%.9e")

    results = {}
    for name, extra in (("live", ()), ("frozen", ("+freeze=1",))):
        run, edges, cpu = run_model(binary, params, folder, name, noise_path, cycles, extra)
        print(f"model noise run {name}: {cycles} cycles, {cpu:.1f} CPU s", file=sys.stderr)
        results[name] = run, jitter_ps(edges)

    (live, rj), (frozen, rj_frozen) = results["live"], results["frozen"]
    figures = {"rj_ps": rj, "rj_frozen_ps": rj_frozen}
    if rj > rj_frozen:
        figures["rj_hunting_ps"] = math.sqrt(rj ** 2 - rj_frozen ** 2)
    # lock_detect keeps running while the frozen run holds the code, and it drops lock there for
    # nearly the whole run, so only the live run's lock drops are given.
    figures.update({
        "rj_cycles": cycles,
        "rj_seed": seed,
        "rj_lock_drops": live["lock_drops"],
        "rj_failures": live["failures"] + frozen["failures"],
    })
    return figures


def model_jitter(binary, params, folder, band, code):
    """Random jitter of the model with the noise bench's sources at the transistor lock codes injected.

    params is the fitted set for N = 12. rj_linear_ps is the noise budget's linear sum of the same
    sources, the sigma-delta line included, which the live run makes itself, and the budget's lines
    come as budget_*, with its phase noise by source in folder/phase_noise.csv.
    """
    noise = noise_bench(os.path.join(folder, "sources"))
    found = noise.sources(band, code)
    s_y = sum(found[name] for name in RING_SOURCES)
    figures = injected_jitter(binary, params, folder, noise.F, s_y, found["dividers_sampler"])
    budget = noise.budget(found, folder)
    figures["rj_linear_ps"] = budget["rj_ps"]
    figures.update({f"budget_{name}": value for name, value in budget.items()})
    return figures
