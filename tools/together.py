"""Independent bench runs side by side.

Runs of a bench that do not read each other's results go at most WORKERS at a time, each ngspice on
one thread: the loop bench's block fits and oscillator fit runs, which its settling run waits for, and
the model_gain bench's runs. Each run writes its own files, so what a bench prints does not depend on
this; it shortens the bench's wall time, and the model bench, which waits for nothing, keeps one run
at a time so as not to take cores from the loop bench's runs beside it.
"""
from concurrent.futures import ThreadPoolExecutor

WORKERS = 3


def together(calls, workers=WORKERS):
    """Results of the calls, in the order given, with at most workers of them running at once. The
    first call that raised, in that order, raises here once all have ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]
