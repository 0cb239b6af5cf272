# ngspice plumbing and shared deck sources

import os
import re
import resource
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pi.encode import pi_controls  # noqa: E402
from linkmodel.code_table import LINE_NAMES, read_table  # noqa: E402

BIT_RATE = 12e9
UI = 1.0 / BIT_RATE
PERIOD = 2 * UI
CODES = 32
PI_CODES = 128
TX_EMF = 0.4          # per side, so 800 mVppd differential into a matched load
TX_EDGE = 20e-12
TX_START = 100e-12
CLOCK_START = 7.5e-12
CLOCK_SHARPNESS = 2.2  # 12.7 V/ns at the crossing, about 15 ps from 20% to 80%
CLOCK_SWING = 0.15     # per side, around vdd - 0.15 V
CLOCK_SOURCE_OHM = 50
IREF = 20e-6
IREF_SOURCE_OHM = 100e3
CONTROL_SOURCE_OHM = 100
STEP = 3e-12          # largest time step; against 0.5 ps it moves the clock edges by 0.3 ps
PRINT_STEP = 1e-12

COMPOSITES = {"ctle": "circuits/ctle.sp", "la": "circuits/la.sp", "pi": "circuits/pi.sp",
              "detector": "circuits/detector.sp", "rx_lane": "circuits/rx_lane.sp"}
KLU_OPTION = ".option noinit klu"
SPARSE_OPTION = ".option noinit sparse"

# Independent decks of one bench run side by side, each a single-threaded ngspice, at most this many at once.
DECK_WORKERS = 4

BENCH = Path(sys.argv[0]).stem or "bench"


def log(message):
    print(f"{BENCH}: {message}", flush=True)


class Setup:
    """Corner, paths and the cell text of this run."""

    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise SystemExit(f"{BENCH}: {name} is not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{BENCH}: missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = self.netlist.read_text()
        # written once, before any deck runs, so that decks running side by side never read them half-written
        self.cells_path = self.folder / "lane_cells.spice"
        self.cells_path.write_text(self.cells)

    def includes(self, composites):
        lines = [f".include {self.header}", f".include {self.cells_path}"]
        lines += [f".include {ROOT / COMPOSITES[name]}" for name in composites]
        lines.append(f".include {ROOT / 'channel' / 'coax.sp'}")
        return lines

    def prologue(self, title, composites):
        included = self.includes(composites)
        return [f"* {title}", included[0], KLU_OPTION] + included[1:]


def run_ngspice(setup, name, lines):
    cpu, failed = run_deck(setup, name, lines)
    if failed and KLU_OPTION in lines:
        # KLU lost the operating point of some decks at ss and -40 C where the Sparse solver finds it,
        # so a failed deck is run once more on the Sparse solver.
        log(f"{name} failed on KLU, running it again on the Sparse solver")
        lines = [SPARSE_OPTION if line == KLU_OPTION else line for line in lines]
        spent, failed = run_deck(setup, name, lines)
        cpu += spent
    if failed:
        raise SystemExit(f"{BENCH}: ngspice run {name} failed, see {setup.folder / f'{name}.log'}")
    log(f"{name} took {cpu:.1f} CPU s")
    return cpu


def run_deck(setup, name, lines):
    deck = setup.folder / f"{name}.sp"
    ending = [] if lines and lines[-1].strip().lower() == ".end" else [".end"]
    deck.write_text("\n".join(lines + ending) + "\n")
    log_path = setup.folder / f"{name}.log"
    # the run's own CPU time from its own wait, since other decks may be running beside it
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=setup.folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    # a singular matrix met and left again during gmin stepping is not a failure
    bad = re.search(r"^(Error|.*Timestep too small|.*aborted|doAnalyses)", text, re.IGNORECASE | re.MULTILINE)
    return cpu, bool(process.returncode != 0 or bad or "lane-done" not in text)


def side_by_side(calls, workers=DECK_WORKERS):
    """Run (function, arguments...) calls side by side and return their results in the order given.
    A failure in any call is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]


def report(figures, started, note=""):
    # every CPU second of the bench: this process, ngspice and the simulator of the logic
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["bench_cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    log(f"done in {time.time() - started:.0f} s wall{note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# control levels

def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def control_sources(vdd, prefix, names, levels):
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v{prefix}_{name} {prefix}_{name}_s 0 dc {vdd * level:.4f}")
        lines.append(f"r{prefix}_{name} {prefix}_{name}_s {name} {CONTROL_SOURCE_OHM}")
    return lines


def ctle_therm_lines(vdd, code):
    return control_sources(vdd, "k", LINE_NAMES, read_table()[code])


def swing_lines(vdd, code):
    return control_sources(vdd, "k", [f"swing{b}" for b in range(2, -1, -1)], code_bits(code, 3))


# the CTLE's load in rx_lane

LIMITER = ("xla ctlep ctlen lap lan swing2 swing1 swing0 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff "
           "vdd vss la")
DETECTOR = ("xdet ctlep ctlen lap lan swap az dclk hp lp ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 "
            "ibias_rect_lp2 ibias_cmp_hp ibias_cmp_lp vdd vss detector")
# bias outputs that the load sinks, for bias_instance
LOAD_BIASES = ["ibias_la", "ibias_rect", "ibias_cmp"]
LOAD_COMPOSITES = ["la", "detector"]
LOAD_WIRES = ("lap", "lan", "swap", "az", "dclk", "hp", "lp")


def ctle_load_lines(vdd, swing_code):
    # The whole limiter and the detector with their wires, as in rx_lane. The detector waits in auto-zero with its
    # inputs straight and no clock, as in the lane deck; swap high gives the same CTLE response.
    lines = [LIMITER, DETECTOR] + [f"cw_{net} {net} vss {{1f*wire}}" for net in LOAD_WIRES]
    return lines + swing_lines(vdd, swing_code) + control_sources(vdd, "k", ["swap", "az", "dclk"], [0, 1, 0])


def pi_lines(vdd, code_data):
    lines = []
    for tag, code in (("d", code_data), ("e", (code_data + 32) % PI_CODES)):
        therm, sign_i, sign_q = pi_controls(code)
        names = [f"t{tag}{n}" for n in range(31, -1, -1)] + [f"si{tag}", f"sq{tag}"]
        levels = [therm[n] for n in range(31, -1, -1)] + [sign_i, sign_q]
        lines += control_sources(vdd, "k", names, levels)
    return lines


# clocks, supplies and bias

def clock_lines(vdd):
    # smooth square waves: pulse corners would each force a time-step break
    common = vdd - 0.15
    lines = []
    for name, delay in (("cip", 0.0), ("cin", PERIOD / 2), ("cqp", PERIOD / 4), ("cqn", 3 * PERIOD / 4)):
        start = CLOCK_START + delay
        lines.append(f"b{name} {name}_s 0 v = {common:.4f} + {CLOCK_SWING}*tanh({CLOCK_SHARPNESS}*sin(2*pi*"
                     f"{1 / PERIOD:.6e}*(time - {start:.6e})))/tanh({CLOCK_SHARPNESS})")
        lines.append(f"r{name} {name}_s {name} {CLOCK_SOURCE_OHM}")
    return lines


def clock_i_rising(n):
    return CLOCK_START + n * PERIOD


def iref_lines():
    return [f"iref_src vdd iref {IREF}", f"riref_src vdd iref {IREF_SOURCE_OHM}"]


def supply_lines(vdd):
    return [f"vdd vdd 0 dc {vdd}", "vss vss 0 dc 0"]


BIAS_OUTPUTS = ["ibias_ctle1", "ibias_ctle2", "ibias_mil1", "ibias_mil2", "ibias_la1", "ibias_la2", "ibias_la3",
                "ibias_la4", "ibias_laoff", "ibias_clki", "ibias_clkq", "ibias_pid", "ibias_pie",
                "ibias_rect_hp1", "ibias_rect_lp1", "ibias_rect_hp2", "ibias_rect_lp2", "ibias_cmp_hp", "ibias_cmp_lp"]


def bias_instance(used):
    # outputs that no block of the deck sinks go into a diode like a block's own
    lines = ["xbias iref " + " ".join(BIAS_OUTPUTS[:13]), "+ " + " ".join(BIAS_OUTPUTS[13:]) + " vdd vss bias"]
    for name in BIAS_OUTPUTS:
        if not any(name.startswith(prefix) for prefix in used):
            lines.append(f"nload_{name} {name} {name} vss vss nmos_slvt l=20n nfin=2 nf=1 "
                         "asej=1.836e-15 adej=1.836e-15 psej=1.76e-7 pdej=1.76e-7")
    return lines


# transmitter

def transmitter_sources(pattern, emf=TX_EMF):
    # a B-source table sets no time-step breaks at its corners, unlike a pwl source
    return [f"btxp txp_s 0 v = pwl(time, {pwl(pattern, +emf)})",
            f"btxn txn_s 0 v = pwl(time, {pwl(pattern, -emf)})"]


def transmitter_lines(pattern=None, ac=False, cable="14", emf=TX_EMF):
    if ac:
        lines = ["vtxp txp_s 0 dc 0 ac 0.5", "vtxn txn_s 0 dc 0 ac 0.5 180"]
    else:
        lines = transmitter_sources(pattern, emf)
    lines += ["rtxp txp_s txp 50", "rtxn txn_s txn 50",
              "ctxp txp 0 150f", "ctxn txn 0 150f",
              "cacp txp chp 100n", "cacn txn chn 100n",
              f"xcable chp chn padp padn coax{cable}"]
    return lines


def pwl(pattern, amplitude):
    # starts at 0 V differential, then one level a UI with TX_EDGE edges centred on the boundaries
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(pattern):
        new = amplitude if bit else -amplitude
        edge = TX_START + index * UI
        if new != level:
            points.append((edge - TX_EDGE / 2, level))
            points.append((edge + TX_EDGE / 2, new))
            level = new
    # hold the last level: a B-source table extrapolates its last segment
    points.append((TX_START + (len(pattern) + 8) * UI, level))
    text = ", ".join(f"{t:.5e}, {v:.4f}" for t, v in points)
    return "\n+ ".join(textwrap.wrap(text, 120))


# clock loads

def pi_instance():
    therm_d = " ".join(f"td{n}" for n in range(31, -1, -1))
    therm_e = " ".join(f"te{n}" for n in range(31, -1, -1))
    return [f"xpi cip cin cqp cqn {therm_d} sid sqd {therm_e} sie sqe clkd clkdb clke clkeb "
            "ibias_clki ibias_clkq ibias_pid ibias_pie vdd vss pi"]


def clock_load_lines(vdd):
    # samplers, dividers and the reset flop load the clocks as in the lane
    lines = pi_instance()
    # the dividers are held in reset: a divider loop has no DC operating point while its clock sits mid-rail
    lines += [f"vload_in load_in 0 dc {vdd - 0.15:.4f}", f"vload_rst load_rst 0 dc {vdd}",
              "xl1 load_in load_in clkd l1 l1b vdd vss strongarm",
              "xl2 load_in load_in clkdb l2 l2b vdd vss strongarm",
              "xl3 load_in load_in clke l3 l3b vdd vss strongarm",
              "xl4 load_in load_in clkeb l4 l4b vdd vss strongarm",
              "xl5 load_rst clkdb l5 vdd vss rst_sync",
              "xl6 clkd clkdb load_rst l6a l6b l6c vdd vss clk_div",
              "xl7 clke clkeb load_rst l7a l7b l7c vdd vss clk_div"]
    return lines
