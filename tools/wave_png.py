"""Waveform plot as a PNG, with numpy alone

Reads an ngspice wrdata file (x, y pairs a column pair) and draws each trace in its own colour on
a grid of 10 divisions, one panel a group of columns. Prints the colour, range and name of each
trace, since the picture carries no text.

    python3 tools/wave_png.py waves.txt out.png [--panels 1,2:3,4] [--names a,b,c,d]
"""

import argparse
import struct
import sys
import zlib

import numpy as np

WIDTH = 900
PANEL_HEIGHT = 300
COLOURS = [(31, 119, 180), (214, 39, 40), (44, 160, 44), (255, 127, 14), (148, 103, 189),
           (140, 86, 75), (227, 119, 194), (127, 127, 127), (188, 189, 34), (23, 190, 207)]
COLOUR_NAMES = ["blue", "red", "green", "orange", "purple", "brown", "pink", "grey", "olive",
                "cyan"]


def read_wrdata(path):
    """Columns of a wrdata file as (x, [y, ...]); wrdata writes an x column before every y."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError("%s: expected x, y column pairs, found %d columns" % (path, data.shape[1]))
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def draw_line(image, x0, y0, x1, y1, colour):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    xs = np.linspace(x0, x1, steps).round().astype(int)
    ys = np.linspace(y0, y1, steps).round().astype(int)
    inside = (xs >= 0) & (xs < image.shape[1]) & (ys >= 0) & (ys < image.shape[0])
    image[ys[inside], xs[inside]] = colour


def draw_panel(image, top, x, traces, colours):
    height = PANEL_HEIGHT
    low = min(float(np.min(t)) for t in traces)
    high = max(float(np.max(t)) for t in traces)
    if high == low:
        high = low + 1.0

    # grid
    for k in range(11):
        column = int(round(k * (WIDTH - 1) / 10))
        image[top:top + height, column] = (225, 225, 225)
        row = top + int(round(k * (height - 1) / 10))
        image[row, :] = (225, 225, 225)

    # traces
    px = (x - x[0]) / (x[-1] - x[0]) * (WIDTH - 1)
    for trace, colour in zip(traces, colours):
        py = top + (height - 1) * (1 - (trace - low) / (high - low))
        for k in range(len(px) - 1):
            draw_line(image, px[k], py[k], px[k + 1], py[k + 1], colour)
    return low, high


def write_png(path, image):
    rows = b"".join(b"\x00" + image[r].tobytes() for r in range(image.shape[0]))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xffffffff)

    header = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(rows, 6))
                     + chunk(b"IEND", b""))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--panels", help="1-based trace numbers, commas within a panel, colons between")
    parser.add_argument("--names", help="trace names, commas between")
    args = parser.parse_args(argv)

    x, traces = read_wrdata(args.data)
    names = args.names.split(",") if args.names else ["trace %d" % (k + 1) for k in range(len(traces))]
    if args.panels:
        panels = [[int(n) - 1 for n in group.split(",")] for group in args.panels.split(":")]
    else:
        panels = [list(range(len(traces)))]

    image = np.full((PANEL_HEIGHT * len(panels) + 10 * (len(panels) - 1), WIDTH, 3), 255, dtype=np.uint8)
    print("x from %g to %g, 10 divisions" % (x[0], x[-1]))
    for number, panel in enumerate(panels):
        top = number * (PANEL_HEIGHT + 10)
        colours = [COLOURS[k % len(COLOURS)] for k in range(len(panel))]
        low, high = draw_panel(image, top, x, [traces[k] for k in panel], colours)
        print("panel %d: %g to %g, %g a division" % (number + 1, low, high, (high - low) / 10))
        for k, index in enumerate(panel):
            print("  %s: %s" % (COLOUR_NAMES[k % len(COLOUR_NAMES)], names[index]))
    write_png(args.png, image)
    print("wrote %s" % args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
