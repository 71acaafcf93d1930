"""Trim bench of the read slice

Chooses each sample's code at 27 C in trim mode, then measures the offset in reads at the
corner's temperature (inputs floating on dl and the selected bitline, a known differential set
before sae), and the offset in trim mode at the same code. Each measured read follows a decided
read that left a known q, either the trial before it or a read driven to that q, and the residual
is the worse of the offsets after a q of 1 and after a q of 0, since dout's latch and the
bitlines carry the last read into the next. The amplifier fires
through ctrl's window block into the sae load of the macro, and a firing still undecided when sae
falls is counted. One ngspice session a sample keeps one mismatch draw throughout, and one
transient a temperature fires cycle after cycle, paused after each firing to read it and to set
the next one.
"""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import trim_search
from tools.netlist import subckt_elements as netlist_elements
from tools.spice_session import Session, SimulationError

SEARCH_TEMP = 27.0
WIRE_FF = 22.0
JUNCTIONS_FF = 5.0
ROWS = 16
# ngspice's transient is noiseless, so one firing decides a trial
VOTES = 1
# about 8 mV of dl - dlb at sae a uA (41 mV at 5 uA, tt). Brackets of about 0.3 mV for the
# residual, which has a limit, and of 0.8 mV for the offset before trim, which has none. The
# residual after a q of 0 is searched around the one after a q of 1, the offset in trim mode
# around both, and the offset before trim around its estimate from the residual, the searched
# code and the half-step load; a search that closes on the end of a narrow bracket starts again
# wider
INJECT_RANGE = 5.0e-6
RESIDUAL_RANGE = 0.625e-6
HISTORY_RANGE = 0.075e-6
CALIBRATION_RANGE = 0.4e-6
BEFORE_RANGE = 0.8e-6
ITERATIONS = 8
RESIDUAL_ITERATIONS = 5
HISTORY_ITERATIONS = 2
CALIBRATION_ITERATIONS = 4
BEFORE_ITERATIONS = 4
# a measured read whose firing before left another q follows a read driven hard to its q
HISTORY_CURRENT = 5.0e-6
# at 85 C the step, and with it the residual and the half-step load of trim mode, reaches about
# 3 mV at ff, past the brackets above, so there they start four times as wide with two iterations
# more, the bracket that a miss used to search next
HOT_TEMP = 60.0
HOT_DOUBLINGS = 2
MID_CODE = 8
STEP_CODES = (4, 12)
# codes 4 and 12 sit 3.5 and 4.5 steps from the centre, beyond +-5 uA (+-10.6 mV at ff, 85 C)
# once the step nears 3 mV there, so their searches run on twice the range, one iteration more
STEP_RANGE = 10.0e-6
STEP_ITERATIONS = ITERATIONS + 1
DECIDED_V = 0.3
# sae stays high until the delay chain clears after the word line, about 2.4 ns at ss; a firing
# is read just before sae falls, and the transient pauses this long after sae rises
READ_DELAY = 3.2e-9
READ_MARGIN = 20e-12
CLOCK_DELAY = 0.2e-9
FIRST_PAUSE = 0.6
INJECT_LEAD = 0.8e-9
INJECT_WIDTH = 0.8e-9
CONTROL_WIRE_FF = 12.0
SAE_AMPLIFIER_FF = 41.0
# charge of one slice's gates over the swing at tt: 29 fF on pc, 8 fF on a column select
SLICE_PC_FF = 29.0
SLICE_CS_FF = 8.0
WLE_LOAD_FF = 30.0
# print step and largest internal step: a 200 ps largest step stopped two of 100 samples with
# "Timestep too small" at a kit buffer's internal node
PRINT_STEP = 50e-12
MAX_STEP = 50e-12
# a transient runs until it is paused; this only bounds it
LONGEST_CYCLES = 400


# the bitcell's supply pins and the bench's nets on them
CELL_SUPPLIES = {"vss": "0", "vdda": "vdda", "sl": "sl"}


def access_devices(netlist):
    """The bitcell's access devices from the netlist, as (bitline pin, storage node, device line
    with the bitline, gate and storage node left as {bitline}, {gate} and {storage})."""
    devices = []
    for tokens in netlist_elements(netlist, "bitcell"):
        if not tokens[0].lower().startswith("x") or len(tokens) < 6:
            continue
        drain, gate, source = tokens[1:4]
        if gate != "wl":
            continue
        if tokens[4] not in CELL_SUPPLIES:
            raise ValueError("a bitcell access device with its bulk on %s" % tokens[4])
        rest = [CELL_SUPPLIES[tokens[4]]] + tokens[5:]
        if drain in ("bl", "blb"):
            pin, storage = drain, source
            fields = [tokens[0], "{bitline}", "{gate}", "{storage}"] + rest
        elif source in ("bl", "blb"):
            pin, storage = source, drain
            fields = [tokens[0], "{storage}", "{gate}", "{bitline}"] + rest
        else:
            continue
        devices.append((pin, storage, " ".join(fields)))
    if sorted(pin for pin, _, _ in devices) != ["bl", "blb"]:
        raise ValueError("no pair of access devices in the bitcell of %s" % netlist)
    return devices


def cell_access_lines(devices, bitline, bitline_bar):
    """The access devices of ROWS cells in a checkerboard, word line low, each storage node held
    at the level the cell keeps it at: 0 on the side that stores 0, the source line on the other.
    Rows alternate, so both bitlines see the same number of cells that store 0."""
    lines = []
    for row in range(ROWS):
        for pin, storage, text in devices:
            zero = (pin == "bl") == (row % 2 == 0)
            line = text.format(bitline=bitline if pin == "bl" else bitline_bar, gate="0",
                               storage="0" if zero else "sl")
            name, rest = line.split(" ", 1)
            lines.append("%s_%d %s" % (name, row, rest))
    return lines


def slice_wire(netlist, nets=("sae", "pc", "cs0")):
    """Wire of one slice on each net in fF: every capacitor of the slice's subcircuit that names
    the net, added. A schematic slice has none."""
    totals = dict((net, 0.0) for net in nets)
    for words in netlist_elements(netlist, "slice"):
        if words[0].lower().startswith("c") and len(words) >= 4:
            for net in set(words[1:3]) & set(nets):
                totals[net] += float(words[3]) * 1e15
    return totals


def deck_text(header, netlist, vdd, tclk, access=None, wire=None):
    """Slice with the access devices of one column of bitcells and three columns of capacitance,
    fired through ctrl's window. The slice is the first instance, so that its mismatch draw does
    not follow the rest."""
    if access is None:
        access = access_devices(netlist)
    if wire is None:
        wire = slice_wire(netlist)
    lines = [
        "* trim bench of the read slice",
        ".include %s" % header,
        ".include %s" % netlist,
        "xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim "
        "tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd 0 slice",
        "xload so sob q vdd 0 dout",
        "vvdd vdd 0 %g" % vdd,
        "vvdda vdda 0 %g" % vdd,

        # clock buffer as in ctrl, and ctrl's own window block; the window ends itself, and the
        # write stretch and write drivers stay off
        "vclk clk_in 0 pulse(0 %g %g 50p 50p %g %g)" % (vdd, CLOCK_DELAY, tclk / 2 - 50e-12, tclk),
        "xckb ck clk_in vdd 0 sg13g2_buf_4",
        "vgo go 0 dc %g" % vdd,
        "vfire fire 0 dc %g" % vdd,
        "vwlgn wlgn 0 dc %g" % vdd,
        "vwde wde 0 dc 0",
        "vacc acc 0 dc 0",
        "xwindow ck go acc fire wlgn wde pc cse wle sae w1 sdone wloff vdd 0 window",
        "xwwle wle 0 cparasitic c=%gf" % WLE_LOAD_FF,

        # column 0 from the column decoder, as a read of a[1:0] = 0 selects it
        "va1 ra1 0 dc 0",
        "va0 ra0 0 dc 0",
        "xcoldec ra1 ra0 cse cs0 cs1 cs2 cs3 vdd 0 coldec",

        # the macro's control wires, and the gates and the wire of the three other slices on pc,
        # cs0 and sae, their wire taken from this slice's extraction
        # (benches/blocks/sense_saeload.sp gives an amplifier's sae load at ss)
        "xwpc pc 0 cparasitic c=%gf" % (CONTROL_WIRE_FF + 3 * (SLICE_PC_FF + wire["pc"])),
        "xwcs0 cs0 0 cparasitic c=%gf" % (CONTROL_WIRE_FF + 3 * (SLICE_CS_FF + wire["cs0"])),
        "xwsae sae 0 cparasitic c=%gf" % (CONTROL_WIRE_FF + 3 * (SAE_AMPLIFIER_FF + wire["sae"])),

        # static controls; trim, acc and the code change only while the transient is paused
        "vtrim trim 0 dc %g" % vdd,
        "vstby stby 0 dc 0",
        "vwake wake 0 dc 0",
    ]
    for bit in range(4):
        lines.append("vtc%d tc%d 0 dc 0" % (bit, bit))

    # bitline loads: the measured column has the access devices of its sixteen cells, which
    # give it their leakage and capacitance, and the three other columns their wire and junctions
    lines += cell_access_lines(access, "bl0", "blb0")
    for column in range(4):
        wire = WIRE_FF if column == 0 else WIRE_FF + JUNCTIONS_FF
        lines.append("xwbl%d bl%d 0 cparasitic c=%gf" % (column, column, wire))
        lines.append("xwblb%d blb%d 0 cparasitic c=%gf" % (column, column, wire))

    # injection in uA from vinject, gated by a 0.8 ns window that ends at sae in every cycle
    lines.append("vinject inject 0 dc 0")
    lines.append("vgate gate 0 %s" % gate_pulse(2e-9, tclk))
    lines.append("binjp bl0 0 i=1e-6*max(v(inject),0)*v(gate)")
    lines.append("binjn blb0 0 i=1e-6*max(-v(inject),0)*v(gate)")

    # start every latch in a known state, so the operating point has one answer
    lines.append(".ic v(xwindow.win)=0 v(xload.qt)=0 v(xload.qn)=%g" % vdd)
    # the delay pairs' gate-load nodes, which gmin stepping cannot resolve, rest high
    lines.append(".ic " + " ".join("v(xwindow.xsaedrv.ss%d)=%g" % (pair, vdd) for pair in range(1, 7)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def gate_values(sae_time, tclk):
    """Pulse source values of the injection window: 0 to 1, ending 20 ps after sae rises."""
    return (0, 1, sae_time - INJECT_LEAD, 20e-12, 20e-12, INJECT_WIDTH, tclk)


def gate_pulse(sae_time, tclk):
    return "pulse(%s)" % " ".join("%g" % value for value in gate_values(sae_time, tclk))


class SliceBench:
    def __init__(self, session, vdd, tclk):
        self.session = session
        self.vdd = vdd
        self.tclk = tclk
        self.sae_time = 2e-9
        self.fired = 0
        self.unresolved = 0
        self.firings = 0
        self.trim_mode = False
        self.last_read_q = None
        self.smallest = float("inf")
        self.sae_high = float("inf")
        self.session.command("save v(so) v(sob) v(dl) v(dlb) v(sae) v(xs.vcl)")

    def set_code(self, code):
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command("alter vtc%d dc=%g" % (bit, level))

    def set_mode(self, trim):
        self.trim_mode = trim
        self.session.command("alter vacc dc=%g" % (0.0 if trim else self.vdd))
        self.session.command("alter vtrim dc=%g" % (self.vdd if trim else 0.0))

    def set_current(self, current):
        """Pull current from bl0 (negative: from blb0) before sae, so dl - dlb follows its sign
        flipped."""
        self.session.command("alter vinject dc=%g" % (current * 1e6))

    def advance(self, command, pause):
        """Run the transient to the pause and check that it got there."""
        self.session.command("stop when time = %g" % pause)
        self.session.command(command, tolerate=("doAnalyses",))
        self.session.command("delete all")
        reached = self.session.value("time[length(time)-1]")
        # the stop lands on a time point near the pause, which at 1 us lay 3 ps before it; the
        # firing must end before the pause (read_firing checks it), so a point within one
        # largest step will do
        if reached < pause - MAX_STEP:
            raise SimulationError("the transient ended at %.6e s, short of the pause at %.6e s" % (reached, pause))
        if reached > pause + MAX_STEP:
            raise SimulationError("the transient stopped at %.6e s, past the pause at %.6e s" % (reached, pause))

    def start(self, temp, trim, code):
        """Start a transient at temp with one firing at code and no injection, which times the
        injection window from where sae rises there; returns that firing."""
        self.session.command("option temp=%g" % temp)
        self.set_mode(trim)
        self.set_code(code)
        self.set_current(0.0)
        self.fired = 0
        pause = CLOCK_DELAY + FIRST_PAUSE * self.tclk
        self.advance("tran %g %g 0 %g" % (PRINT_STEP, LONGEST_CYCLES * self.tclk, MAX_STEP), pause)
        result = self.read_firing(pause)
        self.sae_time = self.session.value("tsae")
        values = " ".join("%g" % value for value in gate_values(self.sae_time, self.tclk))
        self.session.command("alter @vgate[pulse] = [ %s ]" % values)
        return result

    def fire(self, current=0.0):
        """Fire once more with the given injection and return q, dl - dlb at sae and vcl there."""
        self.set_current(current)
        pause = self.fired * self.tclk + self.sae_time + READ_DELAY
        self.advance("resume", pause)
        return self.read_firing(pause)

    def read_firing(self, pause):
        """Read the last firing just before sae falls, and count one still undecided then."""
        self.fired += 1
        half = self.vdd / 2
        self.session.command("meas tran tsae when v(sae)=%g rise=%d" % (half, self.fired))
        self.session.command("meas tran tend when v(sae)=%g fall=%d" % (half, self.fired))
        tsae = self.session.value("tsae")
        tend = self.session.value("tend")
        start = (self.fired - 1) * self.tclk
        # a failed measure keeps its old value, so both edges must lie in this cycle
        if not start < tsae < tend < pause:
            raise SimulationError("sae did not rise and fall between %g s and %g s" % (start, pause))
        tread = tend - READ_MARGIN
        self.session.command("let inputs = v(dl) - v(dlb)")
        self.session.command("let outputs = v(so) - v(sob)")
        self.session.command("meas tran din find inputs at=%g" % tsae)
        self.session.command("meas tran vclsae find v(xs.vcl) at=%g" % tsae)
        self.session.command("meas tran qdiff find outputs at=%g" % tread)
        qdiff = self.session.value("qdiff")
        self.firings += 1
        self.smallest = min(self.smallest, abs(qdiff))
        self.sae_high = min(self.sae_high, tend - tsae)
        q = 1 if qdiff > 0 else 0
        self.last_read_q = None if self.trim_mode else q
        if abs(qdiff) < DECIDED_V:
            self.unresolved += 1
            self.last_read_q = None
            print("firing undecided when sae falls: so - sob = %.3f V" % qdiff, flush=True)
        return q, self.session.value("din"), self.session.value("vclsae")

    def fire_history(self, history):
        """Drive a read hard to q = history."""
        q = self.fire(HISTORY_CURRENT if history == 0 else -HISTORY_CURRENT)[0]
        if q != history:
            raise SimulationError("a read driven to q = %d gave q = %d" % (history, q))

    def fire_trim(self, code):
        self.set_code(code)
        return self.fire()[0]

    def offset(self, code, history, trim=False, centre=0.0, span=INJECT_RANGE, iterations=ITERATIONS):
        """Input offset at one code: dl - dlb at sae where the decision turns. Each trial follows
        a read that left q = history, or with history None the trial before it. The search runs
        on centre +- span and starts again wider if the crossing lies outside."""
        self.set_mode(trim)
        self.set_code(code)
        records = {}

        def decide(current):
            # a decided read that left q = history serves as the history read of the next trial
            if history is not None and self.last_read_q != history:
                self.set_mode(False)
                self.fire_history(history)
                self.set_mode(trim)
            q, differential, vcl = self.fire(current)
            records[current] = (differential, vcl)
            # pulling bl0 makes dl lower, so q turns from 1 to 0 as the current rises
            return 1 - q

        # on a miss, four times the span at the same resolution, then the whole range
        brackets = [(centre, span, iterations)]
        if 4 * span < INJECT_RANGE:
            brackets.append((centre, 4 * span, iterations + 2))
        if span < INJECT_RANGE:
            brackets.append((0.0, INJECT_RANGE, ITERATIONS))
        for attempt, (middle, width, count) in enumerate(brackets):
            try:
                low, high = trim_search.bisect_crossing(decide, middle - width, middle + width, count)
                break
            except ValueError:
                if attempt == len(brackets) - 1:
                    raise
                print("crossing outside +-%.2f uA of %.2f uA, searching again wider"
                      % (width * 1e6, middle * 1e6), flush=True)
        differential = 0.5 * (records[low][0] + records[high][0])
        vcl = records[high][1]
        self.set_current(0.0)
        # a comparator decides 1 above its offset, so the offset is the turning differential
        return differential, vcl, 0.5 * (low + high)


# devices on the x1 / so side of the amplifier, each shifted alone
SENSITIVITY_DEVICES = (
    ("pair", "n.xs.xsa.xin1.nsg13_lv_nmos"),
    ("latch_nmos", "n.xs.xsa.xln1.nsg13_lv_nmos"),
    ("latch_pmos", "n.xs.xsa.xlp1.nsg13_lv_pmos"),
    ("reset_out", "n.xs.xsa.xrs1.nsg13_lv_pmos"),
    ("reset_x", "n.xs.xsa.xrx1.nsg13_lv_pmos"),
    ("tail", "n.xs.xsa.xtail.nsg13_lv_nmos"),
)
SENSITIVITY_SHIFT = 1.0e-3
SENSITIVITY_RANGE = 0.5e-6
SENSITIVITY_ITERATIONS = 10


def measure_sensitivity(bench, temp):
    """Input offset that a +1 mV delvto on each device alone causes, at mid code in reads.
    A parameter change takes effect in a new transient, so each device starts one."""
    bench.start(temp, False, MID_CODE)
    base, vcl_sae, crossing = bench.offset(MID_CODE, 1, iterations=12)
    figures = [("offset_mid_mv", base * 1e3), ("vcl_sae", vcl_sae)]
    for label, instance in SENSITIVITY_DEVICES:
        bench.session.command("alter @%s[delvto]=%g" % (instance, SENSITIVITY_SHIFT))
        bench.start(temp, False, MID_CODE)
        shifted = bench.offset(MID_CODE, 1, centre=crossing, span=SENSITIVITY_RANGE,
                               iterations=SENSITIVITY_ITERATIONS)[0]
        bench.session.command("alter @%s[delvto]=0" % instance)
        gain = (shifted - base) / SENSITIVITY_SHIFT
        print("%s: %+.3f mV a mV" % (label, gain), flush=True)
        figures.append(("sens_%s" % label, gain))
    return figures


def main(argv):
    step_mode = "--step" in argv
    sensitivity_mode = "--sensitivity" in argv
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    tclk = float(os.environ["SIGNOFF_TCLK"])

    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, vdd, tclk))

    print("trim bench: corner %s, %g V, %s, codes at %g C, offsets at %g C"
          % (os.environ.get("SIGNOFF_CORNER", "?"), vdd, "trim step" if step_mode else "one sample",
             SEARCH_TEMP, temp), flush=True)
    with Session(deck, folder, log=os.path.join(folder, "ngspice.log")) as session:
        bench = SliceBench(session, vdd, tclk)
        if sensitivity_mode:
            figures = measure_sensitivity(bench, temp)
        elif step_mode:
            figures = measure_steps(bench, temp)
        else:
            figures = trim_sample(bench, temp)
    figures.append(("unresolved", bench.unresolved))
    figures.append(("firings", bench.firings))
    figures.append(("smallest_split_v", bench.smallest))
    figures.append(("sae_high_ns", bench.sae_high * 1e9))
    # CPU time of the bench and its ngspice process, which has exited by now
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures.append(("cpu_minutes", used / 60.0))
    for name, value in figures:
        print("%s = %.4f" % (name, value))
    return 0


def trim_sample(bench, temp):
    """Search at 27 C in trim mode, then offsets after trim in reads and in trim mode, and the
    offset before trim, at the corner."""
    # search from mid code, each trial following the one before as in the macro
    bench.start(SEARCH_TEMP, True, MID_CODE)
    code = trim_search.search(bench.fire_trim, votes=VOTES)
    print("searched code %d" % code, flush=True)

    # vcl in trim mode at the corner, beside vcl at sae in a read
    vcl_trim = bench.start(temp, True, code)[2]
    doublings = HOT_DOUBLINGS if temp > HOT_TEMP else 0
    scale = 2 ** doublings

    after_one, vcl_sae, crossing = bench.offset(code, 1, span=scale * RESIDUAL_RANGE,
                                                iterations=RESIDUAL_ITERATIONS + doublings)
    after_zero = bench.offset(code, 0, centre=crossing, span=scale * HISTORY_RANGE,
                              iterations=HISTORY_ITERATIONS + doublings)[0]
    residual = trim_search.worst([after_one, after_zero])
    print("offset at code %d in reads: %+.3f mV after a q of 1, %+.3f mV after a q of 0"
          % (code, after_one * 1e3, after_zero * 1e3), flush=True)

    # trim mode at the searched code: differs from reads by the half-step load alone
    in_trim, _, trim_crossing = bench.offset(code, None, trim=True, centre=crossing, span=scale * CALIBRATION_RANGE,
                                             iterations=CALIBRATION_ITERATIONS + doublings)
    print("offset at code %d in trim mode: %+.3f mV" % (code, in_trim * 1e3), flush=True)

    # mid code, a step from the residual for each code away, the half-step load giving the step
    guess = crossing + 2.0 * (crossing - trim_crossing) * (MID_CODE - code)
    before = bench.offset(MID_CODE, None, centre=guess, span=scale * BEFORE_RANGE,
                          iterations=BEFORE_ITERATIONS + doublings)[0]
    return [("code", code), ("offset_mv", before * 1e3), ("residual_mv", abs(residual) * 1e3),
            ("residual_signed_mv", residual * 1e3), ("residual_after_q1_mv", after_one * 1e3),
            ("residual_after_q0_mv", after_zero * 1e3), ("trim_offset_mv", in_trim * 1e3),
            ("calibration_error_mv", abs(in_trim - after_one) * 1e3),
            ("vcl_trim", vcl_trim), ("vcl_sae", vcl_sae)]


def measure_steps(bench, temp):
    """Trim step and systematic offset from the offsets at two codes, the half-step load of trim
    mode at mid code, at 27 C and at the corner, and vcl in both modes."""
    figures = []
    for label, kelvin in (("27c", SEARCH_TEMP), ("corner", temp)):
        if label == "corner" and kelvin == SEARCH_TEMP:
            figures += [(name.replace("27c", "corner"), value) for name, value in list(figures)]
            break
        figures.append(("vcl_trim_%s" % label, bench.start(kelvin, True, MID_CODE)[2]))
        low, vcl_sae, _ = bench.offset(STEP_CODES[0], 1, span=STEP_RANGE, iterations=STEP_ITERATIONS)
        high = bench.offset(STEP_CODES[1], 1, span=STEP_RANGE, iterations=STEP_ITERATIONS)[0]
        step = (high - low) / (STEP_CODES[1] - STEP_CODES[0])
        figures.append(("vcl_sae_%s" % label, vcl_sae))
        figures.append(("step_%s_mv" % label, step * 1e3))
        # offset at the centre of the code range, where the units sit equally on both sides
        centre = 0.5 * (low + high) - step * (0.5 * sum(STEP_CODES) - 0.5 * (trim_search.CODES - 1))
        figures.append(("systematic_%s_mv" % label, centre * 1e3))
        # half-step load at brackets of about 0.05 mV, since it is under 1.5 mV
        read_mid, _, crossing = bench.offset(MID_CODE, 1, span=RESIDUAL_RANGE, iterations=ITERATIONS)
        trim_mid = bench.offset(MID_CODE, 1, trim=True, centre=crossing, span=CALIBRATION_RANGE,
                                iterations=ITERATIONS)[0]
        figures.append(("half_step_%s_mv" % label, (read_mid - trim_mid) * 1e3))
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
