#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from benches.start_codes import ring_bench  # noqa: E402
from tools.hold_figures import powerup_figures, ref_stop_figures  # noqa: E402
from tools.kit import cell_library  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

# The model bench runs these decks with the drawn core's netlist, which has no ring_tail of its own,
# so the tails then come from the schematic
RING = ring_bench()

OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

KIT_CELLS = ("buf_1", "buf_2", "inv_1", "inv_2", "inv_4", "nor2_1", "a21oi_1", "dfrtp_1", "dfxtp_1")
REF_PERIOD = 20e-9
FIRST_EDGE = 10e-9
BAND = 16
INT_CODE = 512
MODE = 2                   # N = 12
TAIL_V = 1.0

# REFERENCE STOP
# Five locked reference cycles, then the reference is held low from its last falling edge. Three
# feedback edges set dn with nothing to reset it before hold rises, between two feedback edges.
LOCK_CYCLES = 5
REF_STOP = FIRST_EDGE + (LOCK_CYCLES - 0.5) * REF_PERIOD
HOLD_AT = REF_STOP + 3 * REF_PERIOD + 5e-9
# hold has taken effect 10 ns after hold_q crosses mid-supply: the PFD is reset and the pump gated
# within a nanosecond, and the switch that ties vprop to vprop_ref has then had several of its own
# time constants to discharge the ripple capacitor. The figure covers every sample from then on.
HOLD_SETTLE = 10e-9
REF_STOP_END = HOLD_AT + 6 * REF_PERIOD

# POWER-UP
# The supply ramps in 1 us with hold high, as the logic's reset sets it, and en rises just after the
# ramp, when the register block leaves reset. The final tail current is the mean of the last 2 us.
SUPPLY_RAMP = 1e-6
EN_AT = 1.1e-6
POWERUP_END = 16e-6
FINAL_WINDOW = 2e-6


def kit_cells():
    return cell_library(NETLIST, KIT_CELLS)


def code_bits():
    bits = {f"c{i}": (INT_CODE >> i) & 1 for i in range(7)}
    bits.update({f"u{i}": int(i < INT_CODE >> 7) for i in range(7)})
    return bits


def rail(bit):
    return "vdd" if bit else "vss"


def chain(registered):
    """bias_gen, band_dac, int_dac, vtoi, pfd and cp_filter joined as in the analog top."""
    lines = [
        "* ENABLE, HOLD AND BAND",
        "Xbuf_en en vss vss vdd vdd en_q sky130_fd_sc_hd__buf_1",
        "Xbuf_hold hold vss vss vdd vdd hold_q sky130_fd_sc_hd__buf_2",
        *[f"Xbuf_b{i} {rail((BAND >> i) & 1)} vss vss vdd vdd b{i}_q sky130_fd_sc_hd__buf_1" for i in range(5)],
        *[f"Xbuf_m{i} {rail((MODE >> i) & 1)} vss vss vdd vdd m{i}_q sky130_fd_sc_hd__buf_1" for i in range(2)],
        "",
    ]
    if registered:
        lines += [
            "* INTEGRAL CODE REGISTERS",
            "Xreg_clock ref_clk vss vss vdd vdd reg_clk sky130_fd_sc_hd__inv_2",
            *[f"Xreg_{name} reg_clk {rail(bit)} {name}_q vdd vss code_regs" for name, bit in code_bits().items()],
            "Cw_reg_clk reg_clk vss 20f",
        ]
    else:
        # With the reference dead the registers never clock, so the mid code reaches int_dac
        # through kit buffers instead.
        lines += [
            "* INTEGRAL CODE",
            *[f"Xbuf_{name} {rail(bit)} vss vss vdd vdd {name}_q sky130_fd_sc_hd__buf_1"
              for name, bit in code_bits().items()],
        ]
    code = " ".join(f"{name}_q" for name in code_bits())
    lines += [
        "",
        "* BIAS CHAIN",
        "Xbias en_q iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd vss bias_gen",
        "Xband b0_q b1_q b2_q b3_q b4_q iband_ref iband vdd vss band_dac",
        f"Xint {code} hold_q icopy vbn vdd vss int_dac",
        "Xvtoi iband icopy icp_ref vprop vprop_ref hold_q vbb vbn vdd vss vtoi",
        "* bias outputs of the oscillator path end in nfet diodes",
        *[f"Xdiode_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
          for net in ("idbl0", "idbl1", "itap0", "itap1", "itap2", "itap3", "ibuf", "irep")],
        "",
        "* PROPORTIONAL PATH",
        "Xpfd ref_clk fb hold_q up dn vdd vss pfd",
        "Xcp up dn hold_q icp_ref iprop_ref vprop vprop_ref vdd vss cp_filter",
        "",
        "* RING TAILS",
        "* The four stages' tails on one drain held at its operating voltage",
        *[f"Xtail{k} drain vbb vbn vss ring_tail" for k in range(1, 5)],
        f"Vtail drain_src 0 {TAIL_V}",
        "Vsense drain_src drain 0",
        "",
        "* WIRE ESTIMATES",
        *[f"Cw_{net} {net} vss {cap}" for net, cap in (
            ("hold_q", "10f"), ("iband_ref", "5f"), ("iprop_ref", "5f"), ("icp_ref", "5f"), ("iband", "5f"),
            ("icopy", "5f"), ("vbb", "20f"), ("vbn", "20f"), ("vprop", "5f"), ("vprop_ref", "5f"),
            ("up", "2f"), ("dn", "2f"), ("ref_clk", "15f"), ("fb", "15f"))],
    ]
    return lines


def deck(title, supply, sources, registered, method, control, record):
    return "\n".join([
        title,
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        *RING.schematic_includes(("ring_tail",)),
        f".option method={method}",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {supply}",
        "Vss vss 0 0",
        "",
        *sources,
        "Xref_drv ref_src vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_4",
        "Xfb_drv fb_src vss vss vdd vdd fb sky130_fd_sc_hd__inv_2",
        "",
        *chain(registered),
        "",
        ".control",
        "set num_threads=1",
        *control,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record}",
        ".endc",
        ".end",
    ]) + "\n"


def step(at, before, after):
    return f"{at:.6g} {before} {at + 100e-12:.6g} {after}"


def ref_stop_deck():
    # Each kit driver inverts, so ref_src and fb_src are the clocks' inverses.
    sources = [
        "* CLOCKS AND HOLD",
        f"Vref_src ref_src 0 PWL(0 {{vdd}} "
        + " ".join(step(FIRST_EDGE + n * REF_PERIOD, "{vdd}", "0") + " "
                   + step(FIRST_EDGE + (n + 0.5) * REF_PERIOD, "0", "{vdd}") for n in range(LOCK_CYCLES)) + ")",
        f"Vfb_src fb_src 0 PULSE({{vdd}} 0 {FIRST_EDGE:.6g} 100p 100p {REF_PERIOD / 2 - 100e-12:.6g} {REF_PERIOD:.6g})",
        f"Vhold hold 0 PWL(0 0 {step(HOLD_AT, 0, '{vdd}')})",
        "Ven en 0 {vdd}",
    ]
    control = [
        f"tran 10p {REF_STOP_END:.6g} 0 50p",
        "let hold_q = v(hold_q)",
        "let ref_clk = v(ref_clk)",
        "let up = v(up)",
        "let dn = v(dn)",
        "let deviation = v(vprop) - v(vprop_ref)",
    ]
    return deck("almquad hold with the reference stopped after lock", "{vdd}", sources, True, "trap",
                control, "ref_stop.txt hold_q ref_clk up dn deviation")


def powerup_deck():
    # The logic's outputs follow the supply as it ramps: hold high from reset, the clocks held low
    ramp = f"PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"
    sources = [
        "* DEAD REFERENCE, ENABLE AND HOLD",
        f"Vref_src ref_src 0 {ramp}",
        f"Vfb_src fb_src 0 {ramp}",
        f"Vhold hold 0 {ramp}",
        f"Ven en 0 PWL(0 0 {step(EN_AT, 0, '{vdd}')})",
    ]
    control = [
        f"tran 1n {POWERUP_END:.6g} 0 10n",
        "let en_q = v(en_q)",
        "let hold_q = v(hold_q)",
        "let tail = i(vsense)",
    ]
    # gear: trap rings in the current through the source that holds the tail drain
    return deck("almquad hold from power-up with the reference dead", ramp, sources, False, "gear",
                control, "powerup.txt en_q hold_q tail")


def simulate(name, text):
    with open(os.path.join(OUT, name + ".sp"), "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=OUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        sys.exit(f"ngspice failed on {name} with code {run.returncode}, see {OUT}/{name}.log")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {cpu / 60:.3g} CPU minutes", file=sys.stderr)
    return os.path.join(OUT, name + ".txt")


def main():
    start = time.time()
    try:
        stop = ref_stop_figures(simulate("ref_stop", ref_stop_deck()), VDD, HOLD_SETTLE, REF_STOP_END)
        power = powerup_figures(simulate("powerup", powerup_deck()), VDD, FINAL_WINDOW, POWERUP_END)
    except WaveformError as error:
        sys.exit(f"hold figures: {error}")
    for name, value in {**stop, **power}.items():
        print(f"{name} = {value:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
