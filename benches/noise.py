#!/usr/bin/env python3
import csv
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from benches.start_codes import find_start_codes  # noqa: E402
from tools.noise_budget import (BAND, by_instance, frequency_to_time, integrate,  # noqa: E402
                                isf_phase_density, open_loop, read_device_noise, sigma_delta_time_density,
                                transfers)
from tools.waveform import WaveformError, column, edges, read_wrdata  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])

spec = importlib.util.spec_from_file_location("ring_bench", os.path.join(ROOT, "benches", "ring.py"))
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

F_REF = 50e6
N = 12
F = np.logspace(3, 9, 121)
KICKS = 30
KICK_SPACING = 6           # ring cycles between kicks
KICK_CHARGE = 2e-15
BIAS_POINTS = 8
CODE_STEP = 64
KI_TRACK = 1 / 64          # DAC LSB a cycle
# The sampler sees the whole random jitter of both clocks, which this budget puts near 10 ps, so its
# describing-function gain is taken from 5 to 12 ps rms.
SAMPLER_JITTER = (5e-12, 12e-12)
GATE_STAGES = 14           # tap, div2, div456, PFD and sampler gates between the ring and a decision
CORE_BIAS = ("irep", "idbl0", "idbl1", "itap0", "itap1", "itap2", "itap3")
VBP_STEP = 5e-3
REPLICA_SHOWN = 8          # devices listed on stderr
TAIL_BAND = "sky130_fd_pr__nfet_01v8 w=34 l=2 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74"
TAIL_FAST = "sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16"


def lock_point():
    found = find_start_codes(os.path.join(OUT, "start_codes"), N * F_REF)
    return found["band"], found["int_code"]


def run(name, lines, control):
    deck = os.path.join(OUT, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"almquad noise {name}\n" + "\n".join(lines) + "\n\n.control\nset num_threads=1\n")
        handle.write("\n".join(control) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=OUT, capture_output=True, text=True)
    with open(os.path.join(OUT, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}")
    return result.stdout


def value(text, key):
    found = re.findall(rf"^{key} = (\S+)", text, re.M)
    if not found:
        sys.exit(f"no {key} printed")
    return float(found[-1])


def spectrum(path, name):
    """A noise density that ngspice writes per root hertz, squared onto the budget's grid."""
    try:
        data = read_wrdata(path, scale="frequency")
        return np.interp(np.log(F), np.log(data["frequency"]), column(data, name)) ** 2
    except (WaveformError, KeyError) as error:
        sys.exit(f"{path}: {error}")


def kit_cells():
    return [f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def chain(band, code, vprop_offset=0.0, core=None):
    """bias_gen, band_dac, int_dac and vtoi at fixed codes, vprop held by a noiseless source.

    core names the tail gate nets of a quadrature core that takes the chain's other bias outputs,
    loaded as in the ring bench.
    """
    units = code >> 7
    lines = [f".include {HEADER}", f".include {NETLIST}", *ring.chain_includes(), ".option method=trap",
             "Vdd vdd 0 {vdd} ac 1", "Ven en 0 {vdd}", "Vhold hold 0 0"]
    lines += [f"Vb{i} b{i} 0 {{{(band >> i) & 1}*vdd}}" for i in range(5)]
    lines += [f"Vc{i} c{i} 0 {{{(code >> i) & 1}*vdd}}" for i in range(7)]
    lines += [f"Vu{i} u{i} 0 {{{int(i < units)}*vdd}}" for i in range(7)]
    lines += [
        "Xbias en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd 0 bias_gen",
        "Xband b0 b1 b2 b3 b4 iband_ref iband vdd 0 band_dac",
        "Xint c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 hold icopy vbn vdd 0 int_dac",
        "Xvtoi iband icopy icp_ref vprop vprop_ref hold vbb vbn vdd 0 vtoi",
        "Vref vprop_ref 0 {vdd/2}",
        f"Vprop vprop vprop_ref {vprop_offset}",
    ]
    unused = ("iprop_ref", "icp_ref", "ibuf") + (() if core else CORE_BIAS)
    lines += [f"Xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
              for net in unused]
    if core:
        lines += core_lines(*core)
    return lines


def core_lines(vbb, vbn):
    return [f"Xcore {vbb} {vbn} {' '.join(CORE_BIAS)} outp outn tap_out vdd 0 quad_core",
            "Xbuf_p 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Xbuf_n 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "Xdiv tap_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2"]


def operating_point(band, code):
    """Bias lines and the ring's balanced common mode with every block as transistors."""
    text = run("chain_op", chain(band, code, core=("vbb", "vbn")),
               ["op", 'echo "vbb = $&v(vbb)"', 'echo "vbn = $&v(vbn)"', 'echo "vbp = $&v(xcore.vbp)"',
                'echo "cm = $&v(xcore.ip)"'])
    return {key: value(text, key) for key in ("vbb", "vbn", "vbp", "cm")}


# OSCILLATOR FREQUENCY AND GAINS

def ring_frequency(tag, band, code):
    text = ring.run_deck(tag, ring.circuit(band, code), ring.period_control(tag, 600e6))
    return value(text, tag)


def isf(band, code, period):
    """Phase shift per injected charge at stage 1's output, from kicks spread over the cycle."""
    start = 10 * period
    kicks = [start + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
    width = 20e-12
    peak = 2 * KICK_CHARGE / width
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + width / 2:.6e} {peak:.6e}", f"{t + width:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    lines = ring.circuit(band, code) + [f"Ikick xcore.in xcore.ip PWL({' '.join(points)})"]
    control = [f"tran {period / 200:.4g} {stop:.4g} 0 {period / 200:.4g}",
               "let diff = v(xcore.ip) - v(xcore.in)",
               "set wr_singlescale", "set wr_vecnames", "wrdata isf_wave.txt diff"]
    ring.run_deck("isf", lines, control)
    data = read_wrdata(os.path.join(OUT, "isf_wave.txt"))
    t, diff = data["time"], column(data, "diff")
    amplitude = float(np.max(diff[t > 3 * period]))
    rise = edges(t, diff, 0.0, "rise", 0.2 * amplitude)
    before = rise[(rise > 3 * period) & (rise < kicks[0])]
    if len(before) < 4:
        sys.exit("too few cycles before the first kick")
    period0 = float(np.mean(np.diff(before)))
    residual = rise - (before[0] + period0 * np.round((rise - before[0]) / period0))

    def level(t0, t1):
        inside = residual[(rise > t0) & (rise < t1)]
        if len(inside) < 2:
            sys.exit("too few edges between kicks")
        return float(np.mean(inside))

    phases, sensitivity = [], []
    previous = level(3 * period, kicks[0] - 0.2 * period)
    for k, t in enumerate(kicks):
        end = kicks[k + 1] if k + 1 < len(kicks) else stop
        after = level(t + 2.5 * period, end - 0.2 * period)
        last = rise[rise < t][-1]
        phases.append(((t + width / 2 - last) / period0) % 1.0)
        sensitivity.append(-2 * math.pi * (after - previous) / period0 / KICK_CHARGE)
        previous = after
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order], amplitude, period0


def cell_noise(bias, amplitude):
    """Differential current noise at a delay cell's output at points of the cycle, bias held noiseless."""
    white, low = [], []
    for j in range(BIAS_POINTS):
        theta = 2 * math.pi * j / BIAS_POINTS
        vd = amplitude * math.sin(theta + math.pi / 4)
        # The drawn core is extracted whole, so a lone delay cell comes from its schematic, without the
        # wiring capacitance of the drawn core
        lines = [f".include {HEADER}", f".include {NETLIST}", *ring.schematic_includes(("ring_tail", "delay_cell")),
                 ".option method=trap",
                 "Vdd vdd 0 {vdd}",
                 f"Vbb vbb 0 {bias['vbb']}", f"Vbn vbn 0 {bias['vbn']}", f"Vbp vbp 0 {bias['vbp']}",
                 f"Vinp inp 0 {bias['cm'] + vd / 2}", f"Vinn inn 0 {bias['cm'] - vd / 2}",
                 "Xdut inp inn outp outn vbp vbb vbn vdd 0 delay_cell",
                 "Xload outp outn loadp loadn vbp vbb vbn vdd 0 delay_cell",
                 "Iinj outn outp dc 0 ac 1"]
        control = [f"noise v(outp,outn) iinj dec 20 {F[0]:g} {F[-1]:g}", "setplot noise1",
                   "set wr_singlescale", "set wr_vecnames", f"wrdata cell_{j}.txt inoise_spectrum"]
        run(f"cell_{j}", lines, control)
        density = spectrum(os.path.join(OUT, f"cell_{j}.txt"), "inoise_spectrum")
        floor = float(np.min(density[F > 1e8]))
        white.append(floor)
        low.append(np.maximum(density - floor, 0.0))
    return np.array(white), np.array(low)


# BIAS CHAIN

def bias_chain(band, code):
    """Noise common to the tails of two stages, and the tail current, at the lock codes."""
    lines = chain(band, code) + [
        f"Xtb1 d1 vbb 0 0 {TAIL_BAND}", f"Xtf1 d1 vbn 0 0 {TAIL_FAST}", "Vm1 d1 0 1.0",
        f"Xtb2 d2 vbb 0 0 {TAIL_BAND}", f"Xtf2 d2 vbn 0 0 {TAIL_FAST}", "Vm2 d2 0 1.0",
        "Hs1 sum x Vm1 1", "Hs2 x 0 Vm2 1", "Hd1 dif y Vm1 1", "Hd2 y 0 Vm2 -1",
    ]
    control = ["op", 'echo "tail = $&i(vm1)"',
               f"noise v(sum) vdd dec 20 {F[0]:g} {F[-1]:g}", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "wrdata chain_sum.txt onoise_spectrum",
               f"noise v(dif) vdd dec 20 {F[0]:g} {F[-1]:g}", "setplot noise3",
               "wrdata chain_dif.txt onoise_spectrum"]
    text = run("chain_noise", lines, control)
    tail = abs(value(text, "tail"))
    total = spectrum(os.path.join(OUT, "chain_sum.txt"), "onoise_spectrum")
    own = spectrum(os.path.join(OUT, "chain_dif.txt"), "onoise_spectrum")
    shared = np.maximum(total - own, 0.0) / 4
    return shared / tail ** 2, own / 2 / tail ** 2, tail


def tail_current(band, code, vprop_offset=0.0):
    lines = chain(band, code, vprop_offset) + [f"Xtb d1 vbb 0 0 {TAIL_BAND}", f"Xtf d1 vbn 0 0 {TAIL_FAST}",
                                               "Vm1 d1 0 1.0"]
    tag = f"tail_{code}_{vprop_offset:g}".replace("-", "m").replace(".", "p")
    return abs(value(run(tag, lines, ["op", 'echo "tail = $&i(vm1)"']), "tail"))


# REPLICA BIAS

def replica_noise(bias):
    """Noise of vbp with the replica's loop closed and vbb and vbn held noiseless at the lock point.

    The chain's flicker reaches vbp through the replica's tails as it reaches the ring's tails, and K_f
    already carries it, so only the replica's own devices, its fixed bias from bias_gen and the ring's
    loads on vbp are counted. Returns the density and each instance's, in V^2/Hz on the budget's grid.
    """
    lines = [f".include {HEADER}", f".include {NETLIST}", *ring.chain_includes(), ".option method=trap",
             "Vdd vdd 0 {vdd} ac 1", "Ven en 0 {vdd}",
             f"Vbb_held vbb_held 0 {bias['vbb']}", f"Vbn_held vbn_held 0 {bias['vbn']}",
             f"Xbias en iband_ref iprop_ref {' '.join(CORE_BIAS[1:])} ibuf irep vdd 0 bias_gen",
             *[f"Xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
               for net in ("iband_ref", "iprop_ref", "ibuf")],
             *core_lines("vbb_held", "vbn_held")]
    control = ["op", 'echo "vbp = $&v(xcore.vbp)"',
               f"noise v(xcore.vbp) vdd dec 20 {F[0]:g} {F[-1]:g} 1", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "wrdata replica_noise.txt all"]
    text = run("replica_noise", lines, control)
    try:
        f, total, devices = read_device_noise(os.path.join(OUT, "replica_noise.txt"))
    except WaveformError as error:
        sys.exit(str(error))

    def on_grid(density):
        return np.interp(np.log(F), np.log(f), density) ** 2

    return on_grid(total), {name: on_grid(d) for name, d in by_instance(devices).items()}, value(text, "vbp")


def vbp_gain(band, code, vbp):
    """d ln f / d vbp of the ring at the lock codes, vbp forced either side of its operating value."""
    freq = []
    for sign, tag in ((1, "f_vbp_up"), (-1, "f_vbp_down")):
        lines = ring.circuit(band, code) + [f"Vforce xcore.vbp 0 {vbp + sign * VBP_STEP:.6f}"]
        freq.append(value(ring.run_deck(tag, lines, ring.period_control(tag, 600e6)), tag))
    if min(freq) <= 0:
        sys.exit("no ring frequency with vbp forced")
    return math.log(freq[0] / freq[1]) / (2 * VBP_STEP)


# PROPORTIONAL PATH

def proportional_path(band, code):
    # The pump takes vtoi's copy of the band current at the lock codes, as in the analog top.
    held = ("Vref ", "Vprop ", "Xdiode_iprop_ref ", "Xdiode_icp_ref ")
    lines = [line for line in chain(band, code) if not line.startswith(held)]
    lines += ["Vup up 0 0", "Vdn dn 0 0",
              "Xcp up dn hold icp_ref iprop_ref vprop vprop_ref vdd 0 cp_filter",
              "Eref ref_copy 0 vprop_ref 0 1"]
    control = [f"noise v(vprop,vprop_ref) vdd dec 20 {F[0]:g} {F[-1]:g}", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "wrdata prop_noise.txt onoise_spectrum"]
    run("prop_noise", lines, control)
    noise = spectrum(os.path.join(OUT, "prop_noise.txt"), "onoise_spectrum")

    # pump current with vprop held at vprop_ref, and the filter resistor from a 0.1 V offset
    forced = lines + ["Vforce vprop ref_copy 0"]
    text = run("pump_up", [x.replace("Vup up 0 0", "Vup up 0 {vdd}") for x in forced],
               ["op", 'echo "ipump = $&i(vforce)"'])
    up = abs(value(text, "ipump"))
    text = run("pump_dn", [x.replace("Vdn dn 0 0", "Vdn dn 0 {vdd}") for x in forced],
               ["op", 'echo "ipump = $&i(vforce)"'])
    down = abs(value(text, "ipump"))
    text = run("filter_r", [x.replace("Vforce vprop ref_copy 0", "Vforce vprop ref_copy 0.1") for x in forced],
               ["op", 'echo "ir = $&i(vforce)"'])
    resistance = 0.1 / abs(value(text, "ir"))
    text = run("ripple", lines + ["Iac 0 vprop dc 0 ac 1"],
               ["ac dec 40 1e5 1e9", "let z = mag(v(vprop) - v(vprop_ref))",
                "meas ac z0 find z at=1e5", "let target = z0 / sqrt(2)",
                "meas ac pole when z=target fall=1", 'echo "ripple = $&pole"'])
    return noise, (up + down) / 2, resistance, value(text, "ripple")


# DIVIDERS AND SAMPLER

def gate_jitter():
    """Edge jitter of one kit inverter stage from its noise at the trip point and its slew there."""
    lines = [f".include {HEADER}", *kit_cells(), ".option method=trap", "Vdd vdd 0 {vdd}",
             "Xtrip t 0 0 vdd vdd t sky130_fd_sc_hd__inv_1"]
    text = run("trip", lines, ["op", 'echo "trip = $&v(t)"'])
    trip = value(text, "trip")
    stage = [f".include {HEADER}", *kit_cells(), ".option method=trap", "Vdd vdd 0 {vdd}",
             "Xstage in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1", "Xnext out 0 0 vdd vdd next sky130_fd_sc_hd__inv_1"]
    text = run("gate_noise", stage + [f"Vin in 0 {trip} ac 1"],
               ["noise v(out) vin dec 20 1e3 1e11", "setplot noise2", 'echo "vnoise = $&onoise_total"'])
    vnoise = value(text, "vnoise")
    text = run("gate_slew", stage + ["Vin in 0 PULSE(0 {vdd} 0.1n 50p 50p 1n 2n)"],
               ["tran 1p 1n", "let slope = abs(deriv(v(out)))",
                f"meas tran cross when v(out)={trip} fall=1", "meas tran slew find slope at=cross",
                'echo "slew = $&slew"'])
    return vnoise / value(text, "slew")


def sources(band, code):
    """Noise sources and linear-loop gains at the lock codes, densities on F.

    ring, bias_chain, replica and proportional are relative frequency densities (1/Hz), sigma_delta and
    dividers_sampler time-error densities (s^2/Hz).
    """
    other = code + CODE_STEP if code + CODE_STEP <= 1023 else code - CODE_STEP

    # GAINS
    f_lock = ring_frequency("f_lock", band, code)
    f_other = ring_frequency("f_other", band, other)
    gamma = math.log(f_other / f_lock) / (other - code)
    i_lock, i_other = tail_current(band, code), tail_current(band, other)
    kf = math.log(f_other / f_lock) / math.log(i_other / i_lock)
    i_plus = tail_current(band, code, 0.02)
    i_minus = tail_current(band, code, -0.02)
    kv = kf * (i_plus - i_minus) / 0.04 / i_lock

    step_at = 12 / f_lock
    ring.run_deck("prop_step", ring.circuit(band, code, step_at),
                  [f"tran {1 / f_lock / 50:.4g} {step_at + 20 / f_lock + 200e-9:.4g}",
                   "let diff = v(xcore.ip) - v(xcore.in)", "wrdata step_wave.txt diff"])
    prop_pole, _ = ring.step_fit(os.path.join(OUT, "step_wave.txt"), step_at)

    # RING
    phases, sensitivity, amplitude, period = isf(band, code, 1 / f_lock)
    bias = operating_point(band, code)
    white, low = cell_noise(bias, amplitude)
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    theta = 2 * math.pi * phases
    white_k = np.interp(theta, grid, white, period=2 * math.pi)
    low_k = np.array([np.interp(theta, grid, low[:, i], period=2 * math.pi) for i in range(len(F))]).T
    s_ring = 4 * isf_phase_density(F, sensitivity, white_k, low_k) * (F * period) ** 2

    # SHARED BIAS
    shared, _, tail = bias_chain(band, code)
    s_vbp, replica_devices, vbp = replica_noise(bias)
    vbp_slope = vbp_gain(band, code, vbp)

    # PROPORTIONAL PATH, DIVIDERS AND SAMPLER
    s_vprop, icp, resistance, ripple_pole = proportional_path(band, code)
    sigma_gate = gate_jitter()

    return {
        "ring": s_ring,
        "bias_chain": kf ** 2 * shared,
        "replica": vbp_slope ** 2 * s_vbp,
        "proportional": kv ** 2 * s_vprop,
        "sigma_delta": sigma_delta_time_density(F, gamma, F_REF),
        "dividers_sampler": np.where(F < F_REF / 2, GATE_STAGES * sigma_gate ** 2 / (F_REF / 2), 0.0),
        "gamma": gamma,
        "kf": kf,
        "kv": kv,
        "beta": kv * resistance * icp,
        "icp": icp,
        "resistance": resistance,
        "ripple_pole": ripple_pole,
        "prop_pole": prop_pole,
        "sigma_gate": sigma_gate,
        "isf": sensitivity,
        "tail": tail,
        "vbp": vbp,
        "vbp_gain": vbp_slope,
        "vbp_noise": s_vbp,
        "replica_devices": replica_devices,
    }


def loop_lines(found):
    """Time-error density of each source through the loop, at the sampler jitter that gives the most.

    Returns the total (s rms over the budget's band), that sampler jitter, the lines and the
    oscillator's error transfer.
    """
    oscillator_side = {name: frequency_to_time(F, found[name])
                       for name in ("ring", "bias_chain", "replica", "proportional")}
    worst = None
    for sigma in SAMPLER_JITTER:
        k_bb = math.sqrt(2 / math.pi) / sigma
        gain = open_loop(F, found["beta"], F_REF, found["gamma"] * KI_TRACK * k_bb,
                         (found["ripple_pole"], found["prop_pole"]))
        reference, oscillator = transfers(gain)
        lines = {name: density * oscillator for name, density in oscillator_side.items()}
        lines["sigma_delta"] = found["sigma_delta"] * oscillator
        lines["dividers_sampler"] = found["dividers_sampler"] * reference
        total = math.sqrt(sum(integrate(F, s) for s in lines.values()))
        if worst is None or total > worst[0]:
            worst = (total, sigma, lines, oscillator)
    return worst


def budget(found, folder):
    """The budget's lines and total in ps, with its phase noise by source written to folder.

    The replica line is given device by device on stderr, at the worse sampler jitter.
    """
    total, sigma, lines, oscillator = loop_lines(found)
    with open(os.path.join(folder, "phase_noise.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz"] + [f"{name}_dbc_hz" for name in lines])
        carrier = 2 * math.pi * 2 * N * F_REF
        for i, f in enumerate(F):
            writer.writerow([f"{f:.4g}"] + [f"{10 * math.log10(max(s[i], 1e-60) * carrier ** 2 / 2):.2f}"
                                            for s in lines.values()])

    parts = {device: math.sqrt(integrate(F, frequency_to_time(F, found["vbp_gain"] ** 2 * density) * oscillator))
             for device, density in found["replica_devices"].items()}
    print("replica line by device (ps, in quadrature):", file=sys.stderr)
    for device in sorted(parts, key=parts.get, reverse=True)[:REPLICA_SHOWN]:
        print(f"  {device:36s} {parts[device] * 1e12:7.3f}", file=sys.stderr)

    figures = {f"{name}_ps": math.sqrt(integrate(F, density)) * 1e12 for name, density in lines.items()}
    figures["rj_ps"] = total * 1e12
    figures["sampler_jitter_ps"] = sigma * 1e12
    return figures


def main():
    start = time.time()
    band, code = lock_point()
    found = sources(band, code)
    figures = budget(found, OUT)
    kf, gamma, kv, beta = found["kf"], found["gamma"], found["kv"], found["beta"]
    icp, resistance = found["icp"], found["resistance"]
    ripple_pole, prop_pole = found["ripple_pole"], found["prop_pole"]
    sensitivity, tail, sigma_gate = found["isf"], found["tail"], found["sigma_gate"]
    vbp, vbp_slope, s_vbp = found["vbp"], found["vbp_gain"], found["vbp_noise"]

    for name, value in figures.items():
        print(f"{name} = {value:.3g}" if name == "sampler_jitter_ps" else f"{name} = {value:.3f}")
    print(f"kf = {kf:.3f}")
    print(f"gamma_ppm = {gamma * 1e6:.1f}")
    print(f"kv_per_v = {kv:.3f}")
    print(f"beta = {beta:.3f}")
    print(f"crossover_mhz = {beta * F_REF / (2 * math.pi) / 1e6:.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"r_kohm = {resistance / 1e3:.2f}")
    print(f"ripple_pole_mhz = {ripple_pole / 1e6:.2f}")
    print(f"prop_pole_mhz = {prop_pole / 1e6:.2f}")
    print(f"isf_rms = {math.sqrt(np.mean(sensitivity ** 2)):.4g}")
    print(f"isf_dc = {np.mean(sensitivity):.4g}")
    print(f"tail_ua = {tail * 1e6:.2f}")
    print(f"gate_jitter_fs = {sigma_gate * 1e15:.2f}")
    print(f"vbp_v = {vbp:.4f}")
    print(f"vbp_gain_per_v = {vbp_slope:.3f}")
    for f, label in ((1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz")):
        print(f"vbp_noise_{label}_nv = {math.sqrt(np.interp(f, F, s_vbp)) * 1e9:.2f}")

    print(f"estimate: random jitter {BAND[0]:g} to {BAND[1]:g} Hz from device noise through the linear loop, "
          "bang-bang hunting not included", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
