"""Trim bench of the read slice

Chooses each sample's code at 27 C in trim mode, then measures the offset in read conditions
(precharge released, inputs floating on the bitline loads, a known differential set before sae)
at the corner's temperature. Each measured firing follows one firing driven to a known q, and the
residual is the worse of the offsets after a q of 1 and after a q of 0, since dout's latch and
the bitlines carry the last read into the next. One ngspice session a sample keeps one mismatch
draw throughout.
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
READ_END = 3.2e-9
# print step and largest internal step of a run: a 200 ps largest step stopped two of 100
# samples with "Timestep too small" at a kit buffer's internal node
PRINT_STEP = 50e-12
MAX_STEP = 50e-12


def deck_text(header, netlist, vdd, tclk):
    """Slice with one column of bitcells and three of capacitance, controls through kit buffers."""
    lines = [
        "* trim bench of the read slice",
        ".include %s" % header,
        ".include %s" % netlist,
        "vvdd vdd 0 %g" % vdd,
        "vvdda vdda 0 %g" % vdd,
        "vpc pc_in 0 dc %g" % vdd,
        "xbpc pc pc_in vdd 0 sg13g2_buf_4",
        "vcs cs0_in 0 dc 0",
        "xbcs cs0 cs0_in vdd 0 sg13g2_buf_1",
        "vsae sae_in 0 pulse(0 %g 1.6n 50p 50p 1.4n %g)" % (vdd, tclk),
        "xbsae sae sae_in vdd 0 sg13g2_buf_4",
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
    lines.append("iinjp bl0 0 %s" % injection_pwl(0.0, 0.0, tclk))
    lines.append("iinjn blb0 0 %s" % injection_pwl(0.0, 0.0, tclk))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def injection_points(first, second, tclk):
    """Current pulses of 0.8 ns before sae in the first and the second cycle."""
    points = [(0.0, 0.0)]
    for cycle, current in enumerate((first, second)):
        start = cycle * tclk + 0.8e-9
        points += [(start, 0.0), (start + 20e-12, current), (start + 820e-12, current),
                   (start + 840e-12, 0.0)]
    return points


def points_text(points):
    return " ".join("%g %g" % point for point in points)


def injection_pwl(first, second, tclk):
    return "pwl(%s)" % points_text(injection_points(first, second, tclk))


class SliceBench:
    def __init__(self, session, vdd, tclk):
        self.session = session
        self.vdd = vdd
        self.tclk = tclk
        self.session.command("save v(so) v(sob) v(dl) v(dlb) v(sae) v(xs.vcl)")

    def set_temperature(self, temp):
        self.session.command("option temp=%g" % temp)

    def set_code(self, code):
        for bit in range(4):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command("alter vtc%d dc=%g" % (bit, level))

    def set_mode(self, trim):
        vdd, tclk = self.vdd, self.tclk
        if trim:
            self.session.command("alter @vpc[pulse] = [ %g %g 0.5n 50p 50p 2.45n %g ]" % (vdd, vdd, tclk))
            self.session.command("alter @vcs[pulse] = [ 0 0 0.5n 50p 50p 2.45n %g ]" % tclk)
            self.session.command("alter vtrim dc=%g" % vdd)
        else:
            self.session.command("alter @vpc[pulse] = [ %g 0 0.5n 50p 50p 2.45n %g ]" % (vdd, tclk))
            self.session.command("alter @vcs[pulse] = [ 0 %g 0.5n 50p 50p 2.45n %g ]" % (vdd, tclk))
            self.session.command("alter vtrim dc=0")

    def set_injection(self, current, history=None):
        """Pull current from bl0 (negative: from blb0) before sae, so dl - dlb follows its sign
        flipped; history 0 or 1 drives the first firing to that q, None repeats the current."""
        if history is None:
            first = current
        else:
            first = HISTORY_CURRENT if history == 0 else -HISTORY_CURRENT
        for name, sign in (("iinjp", 1.0), ("iinjn", -1.0)):
            points = injection_points(max(sign * first, 0.0), max(sign * current, 0.0), self.tclk)
            self.session.command("alter @%s[pwl] = [ %s ]" % (name, points_text(points)))

    def run(self):
        """Fire CYCLES times and return q of the last firing, dl - dlb at its sae and vcl there."""
        stop = (CYCLES - 1) * self.tclk + READ_END
        self.session.command("tran %g %g 0 %g" % (PRINT_STEP, stop, MAX_STEP))
        half = self.vdd / 2
        self.session.command("meas tran tsae when v(sae)=%g rise=%d" % (half, CYCLES))
        tsae = self.session.value("tsae")
        tread = tsae + 1.25e-9
        self.session.command("let inputs = v(dl) - v(dlb)")
        self.session.command("let outputs = v(so) - v(sob)")
        self.session.command("meas tran din find inputs at=%g" % tsae)
        self.session.command("meas tran vclsae find v(xs.vcl) at=%g" % tsae)
        self.session.command("meas tran qdiff find outputs at=%g" % tread)
        qdiff = self.session.value("qdiff")
        if abs(qdiff) < DECIDED_V:
            raise SimulationError("sense amplifier undecided: so - sob = %.3f V" % qdiff)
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


def main(argv):
    step_mode = "--step" in argv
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
        if step_mode:
            figures = measure_steps(bench, temp)
        else:
            figures = trim_sample(bench, temp)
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
    """Trim step from the offsets at two codes, at 27 C and at the corner, and vcl in both modes."""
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
        figures.append(("vcl_sae_%s" % label, vcl_sae))
        figures.append(("step_%s_mv" % label, (high - low) / (STEP_CODES[1] - STEP_CODES[0]) * 1e3))
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
