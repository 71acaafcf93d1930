"""Trim bench of the read slice

Chooses each sample's code at 27 C in trim mode, then measures the offset in read conditions
(precharge released, inputs floating on the bitline loads, a known differential set before sae)
at the corner's temperature. Each measured firing follows one firing driven to a known q, and the
residual is the worse of the offsets after a q of 1 and after a q of 0, since dout's latch and
the bitlines carry the last read into the next. The amplifier fires through saedrv, timed by
ctrl's window flop and word-line stop, into the sae load of the macro, and a firing still
undecided when sae falls is counted. One ngspice session a sample keeps one mismatch draw
throughout.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools import trim_search
from tools.spice_session import Session, SimulationError

SEARCH_TEMP = 27.0
CYCLES = 2
WIRE_FF = 22.0
JUNCTIONS_FF = 5.0
ROWS = 16
# ngspice's transient is noiseless, so one firing decides a trial
VOTES = 1
# about 8 mV of dl - dlb at sae a uA (41 mV at 5 uA, tt). Brackets of about 0.3 mV for the
# residual, which has a limit, and of 1.3 mV for the offset before trim, which has none; a
# search that closes on the end of a narrow bracket starts again on the whole range
INJECT_RANGE = 5.0e-6
RESIDUAL_RANGE = 1.25e-6
HISTORY_RANGE = 0.3e-6
ITERATIONS = 8
RESIDUAL_ITERATIONS = 6
HISTORY_ITERATIONS = 4
BEFORE_ITERATIONS = 6
# the first firing is driven hard to the q that the measured firing follows
HISTORY_CURRENT = 5.0e-6
MID_CODE = 8
STEP_CODES = (4, 12)
DECIDED_V = 0.3
# sae stays high until the delay chain clears after the word line, about 2.4 ns at ss; a run
# ends this long after sae rises, and a firing is read just before sae falls
READ_DELAY = 3.2e-9
READ_MARGIN = 20e-12
CLOCK_DELAY = 0.2e-9
INJECT_LEAD = 0.8e-9
W1_LOAD_FF = 10.0
SAE_WIRE_FF = 12.0
SAE_AMPLIFIER_FF = 41.0
# print step and largest internal step of a run: a 200 ps largest step stopped two of 100
# samples with "Timestep too small" at a kit buffer's internal node
PRINT_STEP = 50e-12
MAX_STEP = 50e-12


def deck_text(header, netlist, vdd, tclk):
    """Slice with one column of bitcells and three of capacitance, fired through saedrv."""
    lines = [
        "* trim bench of the read slice",
        ".include %s" % header,
        ".include %s" % netlist,
        "vvdd vdd 0 %g" % vdd,
        "vvdda vdda 0 %g" % vdd,

        # clock and window flop as in ctrl; the window ends itself through san
        "vclk clk_in 0 pulse(0 %g %g 50p 50p %g %g)" % (vdd, CLOCK_DELAY, tclk / 2 - 50e-12, tclk),
        "xbclk ck clk_in vdd 0 sg13g2_buf_4",
        "vgo go_in 0 dc %g" % vdd,
        "xbgo go go_in vdd 0 sg13g2_buf_1",
        "xwin win ck go wloffb vdd 0 sg13g2_dfrbpq_1",
        "xw1a winb win vdd 0 sg13g2_inv_1",
        "xw1b w1 winb vdd 0 sg13g2_inv_4",
        "xww1 w1 0 cparasitic c=%gf" % W1_LOAD_FF,
        "xwlon wlon w1 vdd 0 sg13g2_dlygate4sd3_1",
        "vfire fire_in 0 dc %g" % vdd,
        "xbfire fire fire_in vdd 0 sg13g2_buf_1",
        "xsaedrv wlon fire w1 sdone san sae vdd 0 saedrv",
        "xwlf wloff san go vdd 0 sg13g2_nand2_1",
        "xwlb wloffb wloff vdd 0 sg13g2_inv_1",
        "xwl1 wlong1 sdone vdd 0 sg13g2_dlygate4sd3_1",

        # sae wire and the three other amplifiers, as the capacitance that
        # benches/blocks/sense_saeload.sp measures for one amplifier at ss
        "xwsae sae 0 cparasitic c=%gf" % SAE_WIRE_FF,
        "xdsae sae 0 cparasitic c=%gf" % (3 * SAE_AMPLIFIER_FF),

        # precharge released and column 0 selected while the window is open in reads; acc is low
        # in trim mode, so precharge stays on
        "vacc acc_in 0 dc 0",
        "xbacc acc acc_in vdd 0 sg13g2_buf_1",
        "xpcx pcx w1 acc vdd 0 sg13g2_nand2_2",
        "xbpc pc pcx vdd 0 sg13g2_buf_4",
        "xbcs cs0 pcx vdd 0 sg13g2_inv_2",
        "vtrim trim_in 0 dc %g" % vdd,
        "xbtrim trim trim_in vdd 0 sg13g2_buf_1",
        "vidle idle_in 0 dc 0",
        "xbstby stby idle_in vdd 0 sg13g2_buf_1",
        "xbwake wake idle_in vdd 0 sg13g2_buf_1",
        "xbcs1 cs1 idle_in vdd 0 sg13g2_buf_1",
        "xbcs2 cs2 idle_in vdd 0 sg13g2_buf_1",
        "xbcs3 cs3 idle_in vdd 0 sg13g2_buf_1",
    ]
    for bit in range(4):
        lines.append("vtc%d tc%d_in 0 dc 0" % (bit, bit))
        lines.append("xbtc%d tc%d tc%d_in vdd 0 sg13g2_buf_1" % (bit, bit, bit))
    lines.append("xs bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 sl pc sae stby wake trim "
                 "tc3 tc2 tc1 tc0 dl dlb so sob vdda vdd 0 slice")

    # bitline loads: the measured column has its sixteen cells, the three others their wire and
    # the cells' drain junctions as capacitance, to keep a sample's run short
    for column in range(4):
        if column == 0:
            for row in range(ROWS):
                lines.append("xc%d_%d bl%d blb%d 0 sl vdda 0 bitcell" % (column, row, column, column))
            wire = WIRE_FF
        else:
            wire = WIRE_FF + JUNCTIONS_FF
        lines.append("xwbl%d bl%d 0 cparasitic c=%gf" % (column, column, wire))
        lines.append("xwblb%d blb%d 0 cparasitic c=%gf" % (column, column, wire))
    lines.append("xload so sob q vdd 0 dout")
    lines.append("iinjp bl0 0 %s" % injection_pwl(0.0, 0.0, tclk, 2e-9))
    lines.append("iinjn blb0 0 %s" % injection_pwl(0.0, 0.0, tclk, 2e-9))

    # start every latch in a known state, so the operating point has one answer
    lines.append(".ic v(win)=0 v(xload.qt)=0 v(xload.qn)=%g" % vdd)
    # the delay pairs' gate-load nodes, which gmin stepping cannot resolve, rest high
    lines.append(".ic " + " ".join("v(xsaedrv.ss%d)=%g" % (pair, vdd) for pair in range(1, 7)))
    for row in range(ROWS):
        value = vdd * (row % 2)
        lines.append(".ic v(xc0_%d.q)=%g v(xc0_%d.qb)=%g" % (row, value, row, vdd - value))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def injection_points(first, second, tclk, sae_time=1.6e-9):
    """Current pulses of 0.8 ns that end at sae in the first and the second cycle."""
    points = [(0.0, 0.0)]
    for cycle, current in enumerate((first, second)):
        start = cycle * tclk + sae_time - INJECT_LEAD
        points += [(start, 0.0), (start + 20e-12, current), (start + 820e-12, current),
                   (start + 840e-12, 0.0)]
    return points


def points_text(points):
    return " ".join("%g %g" % point for point in points)


def injection_pwl(first, second, tclk, sae_time=1.6e-9):
    return "pwl(%s)" % points_text(injection_points(first, second, tclk, sae_time))


class SliceBench:
    def __init__(self, session, vdd, tclk):
        self.session = session
        self.vdd = vdd
        self.tclk = tclk
        self.sae_time = 2e-9
        self.current = (0.0, None)
        self.unresolved = 0
        self.firings = 0
        self.smallest = float("inf")
        self.sae_high = float("inf")
        self.session.command("save v(so) v(sob) v(dl) v(dlb) v(sae) v(xs.vcl)")

    def set_temperature(self, temp):
        """Set the temperature and time the injection from where sae rises there."""
        self.session.command("option temp=%g" % temp)
        self.session.command("tran %g %g 0 %g" % (PRINT_STEP, CLOCK_DELAY + 0.6 * self.tclk, MAX_STEP))
        self.session.command("meas tran tsae when v(sae)=%g rise=1" % (self.vdd / 2))
        self.sae_time = self.session.value("tsae")
        self.set_injection(*self.current)

    def set_code(self, code):
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command("alter vtc%d dc=%g" % (bit, level))

    def set_mode(self, trim):
        self.session.command("alter vacc dc=%g" % (0.0 if trim else self.vdd))
        self.session.command("alter vtrim dc=%g" % (self.vdd if trim else 0.0))

    def set_injection(self, current, history=None):
        """Pull current from bl0 (negative: from blb0) before sae, so dl - dlb follows its sign
        flipped; history 0 or 1 drives the first firing to that q, None repeats the current."""
        self.current = (current, history)
        if history is None:
            first = current
        else:
            first = HISTORY_CURRENT if history == 0 else -HISTORY_CURRENT
        for name, sign in (("iinjp", 1.0), ("iinjn", -1.0)):
            points = injection_points(max(sign * first, 0.0), max(sign * current, 0.0), self.tclk,
                                      self.sae_time)
            self.session.command("alter @%s[pwl] = [ %s ]" % (name, points_text(points)))

    def run(self):
        """Fire CYCLES times and return q of the last firing, dl - dlb at its sae and vcl there.
        The firing is read just before sae falls, and one still undecided then is counted."""
        stop = (CYCLES - 1) * self.tclk + self.sae_time + READ_DELAY
        self.session.command("tran %g %g 0 %g" % (PRINT_STEP, stop, MAX_STEP))
        half = self.vdd / 2
        self.session.command("meas tran tsae when v(sae)=%g rise=%d" % (half, CYCLES))
        self.session.command("meas tran tend when v(sae)=%g fall=%d" % (half, CYCLES))
        tsae = self.session.value("tsae")
        tread = self.session.value("tend") - READ_MARGIN
        self.session.command("let inputs = v(dl) - v(dlb)")
        self.session.command("let outputs = v(so) - v(sob)")
        self.session.command("meas tran din find inputs at=%g" % tsae)
        self.session.command("meas tran vclsae find v(xs.vcl) at=%g" % tsae)
        self.session.command("meas tran qdiff find outputs at=%g" % tread)
        qdiff = self.session.value("qdiff")
        self.firings += 1
        self.smallest = min(self.smallest, abs(qdiff))
        self.sae_high = min(self.sae_high, tread + READ_MARGIN - tsae)
        if abs(qdiff) < DECIDED_V:
            self.unresolved += 1
            print("firing undecided when sae falls: so - sob = %.3f V" % qdiff, flush=True)
        return (1 if qdiff > 0 else 0), self.session.value("din"), self.session.value("vclsae")

    def fire_trim(self, code):
        self.set_code(code)
        q, _, _ = self.run()
        return q

    def offset(self, code, history, centre=0.0, span=INJECT_RANGE, iterations=ITERATIONS):
        """Input offset at one code in read conditions, after a firing to q = history: dl - dlb
        at sae where the decision turns. The search runs on centre +- span and starts again on
        the whole range if the crossing lies outside."""
        self.set_mode(trim=False)
        self.set_code(code)
        records = {}

        def decide(current):
            self.set_injection(current, history)
            q, differential, vcl = self.run()
            records[current] = (differential, vcl)
            # pulling bl0 makes dl lower, so q turns from 1 to 0 as the current rises
            return 1 - q

        try:
            low, high = trim_search.bisect_crossing(decide, centre - span, centre + span, iterations)
        except ValueError:
            if span >= INJECT_RANGE:
                raise
            print("crossing outside +-%.2f uA of %.2f uA, searching the whole range"
                  % (span * 1e6, centre * 1e6), flush=True)
            low, high = trim_search.bisect_crossing(decide, -INJECT_RANGE, INJECT_RANGE, ITERATIONS)
        differential = 0.5 * (records[low][0] + records[high][0])
        vcl = records[high][1]
        self.set_injection(0.0)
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
    """Input offset that a +1 mV delvto on each device alone causes, at mid code in reads."""
    bench.set_temperature(temp)
    base, vcl_sae, crossing = bench.offset(MID_CODE, 1, iterations=12)
    figures = [("offset_mid_mv", base * 1e3), ("vcl_sae", vcl_sae)]
    for label, instance in SENSITIVITY_DEVICES:
        bench.session.command("alter @%s[delvto]=%g" % (instance, SENSITIVITY_SHIFT))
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
    for name, value in figures:
        print("%s = %.4f" % (name, value))
    return 0


def trim_sample(bench, temp):
    """Search at 27 C in trim mode, then offsets before and after trim in reads at the corner."""
    bench.set_temperature(SEARCH_TEMP)
    bench.set_mode(trim=True)
    bench.set_injection(0.0)
    code = trim_search.search(bench.fire_trim, votes=VOTES)
    print("searched code %d" % code, flush=True)

    # vcl in trim mode at the corner, beside vcl at sae in a read
    bench.set_temperature(temp)
    bench.set_code(code)
    vcl_trim = bench.run()[2]
    after_one, vcl_sae, crossing = bench.offset(code, 1, span=RESIDUAL_RANGE, iterations=RESIDUAL_ITERATIONS)
    after_zero = bench.offset(code, 0, centre=crossing, span=HISTORY_RANGE, iterations=HISTORY_ITERATIONS)[0]
    residual = trim_search.worst([after_one, after_zero])
    before = bench.offset(MID_CODE, 1, iterations=BEFORE_ITERATIONS)[0]
    return [("code", code), ("offset_mv", before * 1e3), ("residual_mv", abs(residual) * 1e3),
            ("residual_signed_mv", residual * 1e3), ("residual_after_q1_mv", after_one * 1e3),
            ("residual_after_q0_mv", after_zero * 1e3), ("vcl_trim", vcl_trim), ("vcl_sae", vcl_sae)]


def measure_steps(bench, temp):
    """Trim step and systematic offset from the offsets at two codes, at 27 C and at the corner,
    and vcl in both modes."""
    figures = []
    for label, kelvin in (("27c", SEARCH_TEMP), ("corner", temp)):
        if label == "corner" and kelvin == SEARCH_TEMP:
            figures += [(name.replace("27c", "corner"), value) for name, value in list(figures)]
            break
        bench.set_temperature(kelvin)
        bench.set_mode(trim=True)
        bench.set_injection(0.0)
        bench.set_code(MID_CODE)
        figures.append(("vcl_trim_%s" % label, bench.run()[2]))
        low, vcl_sae, _ = bench.offset(STEP_CODES[0], 1)
        high = bench.offset(STEP_CODES[1], 1)[0]
        step = (high - low) / (STEP_CODES[1] - STEP_CODES[0])
        figures.append(("vcl_sae_%s" % label, vcl_sae))
        figures.append(("step_%s_mv" % label, step * 1e3))
        # offset at the centre of the code range, where the units sit equally on both sides
        centre = 0.5 * (low + high) - step * (0.5 * sum(STEP_CODES) - 0.5 * (trim_search.CODES - 1))
        figures.append(("systematic_%s_mv" % label, centre * 1e3))
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
