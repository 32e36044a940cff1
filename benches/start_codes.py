import importlib.util
import os
import re
import subprocess

ROOT = os.getcwd()
MID_CODE = 512
TOP_CODE = 1023
BAND_BITS = 5
# Fractional frequency step of one integral LSB, about 184 ppm at tt, used only to place the second
# run of the code search a little beyond the target
CODE_STEP_GUESS = 1.8e-4
CODE_MARGIN = 16
CYCLES = (5, 9)            # rising zero crossings of the ring between which it is timed
SLOWEST = 8                # a ring this many times slower than the target is in no band's reach of it


class StartCodeError(RuntimeError):
    pass


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", os.path.join(ROOT, "benches", "ring.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_frequency(ring, folder, band, int_code, f_guess):
    """Frequency of the ring in the ring bench's deck (bias chain and quadrature core).

    A ring much slower than f_guess does not reach its last timed crossing in the run, which is then
    made again for half the frequency, down to f_guess / SLOWEST.
    """
    name = f"ring_{band}_{int_code}"
    first, last = CYCLES
    deck = os.path.join(folder, name + ".sp")
    guesses = [f_guess / 2 ** k for k in range(SLOWEST.bit_length())]
    for guess in guesses:
        period = 1 / guess
        control = [
            ".control",
            "set num_threads=1",
            f"tran {period / 50:.4g} {period * (last + 4):.4g}",
            "let diff = v(xcore.ip) - v(xcore.in)",
            "let t_first = -1",
            "let t_last = -1",
            f"meas tran t_first when diff=0 rise={first}",
            f"meas tran t_last when diff=0 rise={last}",
            "if t_first > 0 and t_last > t_first",
            f"  let freq = {last - first} / (t_last - t_first)",
            "  echo \"ring_hz = $&freq\"",
            "end",
            ".endc",
            ".end",
        ]
        with open(deck, "w") as handle:
            handle.write(f"almquad start codes, band {band}, integral code {int_code}\n")
            handle.write("\n".join(ring.circuit(band, int_code) + [""] + control) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise StartCodeError(f"ngspice failed at band {band}, integral code {int_code}: see {deck[:-3]}.log")
        found = re.findall(r"^ring_hz = (\S+)", result.stdout, re.M)
        if len(found) == 1:
            return float(found[0])
    raise StartCodeError(f"no ring frequency at band {band}, integral code {int_code} down to "
                         f"{guesses[-1] / 1e6:.4g} MHz, 1/{SLOWEST} of the target, below which no band "
                         f"could reach it: see {deck[:-3]}.log")


def find_start_codes(folder, ring_hz):
    """Band and integral code for a ring at ring_hz, from short runs of the ring bench's deck.

    The band is found as the band search finds it: successive approximation at the integral code's
    mid-point, keeping the largest band still slow, then the next band up if it reads nearer. The
    integral code is interpolated between two runs in that band that bracket ring_hz. Returns the
    codes, the frequencies measured at every run and the bracketing pair.
    """
    os.makedirs(folder, exist_ok=True)
    ring = ring_bench()
    measured = {}

    def measure(band, int_code):
        if (band, int_code) not in measured:
            measured[band, int_code] = ring_frequency(ring, folder, band, int_code, ring_hz)
        return measured[band, int_code]

    # BAND SEARCH AT MID CODE
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if measure(trial, MID_CODE) < ring_hz:
            band = trial
    if band < (1 << BAND_BITS) - 1 and measure(band, MID_CODE) < ring_hz:
        upper = band + 1
        if abs(measure(upper, MID_CODE) - ring_hz) < abs(measure(band, MID_CODE) - ring_hz):
            band = upper

    # INTEGRAL CODE BY INTERPOLATION
    f_mid = measure(band, MID_CODE)
    direction = 1 if ring_hz > f_mid else -1
    distance = abs(ring_hz / f_mid - 1) / CODE_STEP_GUESS
    other = MID_CODE + direction * int(1.25 * distance + CODE_MARGIN)
    while True:
        other = min(max(other, 0), TOP_CODE)
        if (measure(band, other) - ring_hz) * direction >= 0:
            break
        if other in (0, TOP_CODE):
            raise StartCodeError(f"band {band} does not reach {ring_hz / 1e6:.6g} MHz at integral code {other} "
                                 f"({measure(band, other) / 1e6:.6g} MHz)")
        other += direction * max(abs(other - MID_CODE), CODE_MARGIN)
    low, high = sorted((MID_CODE, other))
    f_low, f_high = measure(band, low), measure(band, high)
    if f_high <= f_low:
        raise StartCodeError(f"band {band}: {f_low / 1e6:.6g} MHz at code {low} and {f_high / 1e6:.6g} MHz "
                             f"at code {high}, not rising")
    int_code = round(low + (high - low) * (ring_hz - f_low) / (f_high - f_low))
    return {
        "band": band,
        "int_code": min(max(int_code, 0), TOP_CODE),
        "ring_hz": ring_hz,
        "bracket": ((low, f_low), (high, f_high)),
        "measured": dict(measured),
    }
