"""A small PNG bar chart with nothing but the standard library (zlib, struct) and a 5x7 font."""
import struct
import zlib

_FONT = {  # 5x7 glyphs, rows top to bottom, '#' = ink
    "A": " ### #   ##   #######   ##   ##   #", "B": "#### #   ##   ##### #   ##   ##### ",
    "C": " ### #   ##    #    #    #   # ### ", "D": "#### #   ##   ##   ##   ##   ##### ",
    "E": "######    #    #### #    #    #####", "F": "######    #    #### #    #    #    ",
    "G": " ### #   ##    # ####   ##   # ####", "H": "#   ##   ##   #######   ##   ##   #",
    "I": " ###   #    #    #    #    #   ### ", "J": "  ###   #    #    #    ##   # ##   ",
    "K": "#   ##  # # #  ##   # #  #  # #   #", "L": "#    #    #    #    #    #    #####",
    "M": "#   ### ### # ##   ##   ##   ##   #", "N": "#   ###  ## # ##  ###   ##   ##   #",
    "O": " ### #   ##   ##   ##   ##   # ### ", "P": "#### #   ##   ##### #    #    #    ",
    "Q": " ### #   ##   ##   ## # ##  #  ## #", "R": "#### #   ##   ##### # #  #  # #   #",
    "S": " ####    #     ###     #    #####  ", "T": "#####  #    #    #    #    #    #  ",
    "U": "#   ##   ##   ##   ##   ##   # ### ", "V": "#   ##   ##   ##   ##   # # #   #  ",
    "W": "#   ##   ##   ## # ## # ## # # # # ", "X": "#   ##   # # #   #   # # #   ##   #",
    "Y": "#   ##   # # #   #    #    #    #  ", "Z": "#####    #   #   #   #   #    #####",
    "0": " ### #   ##  ### # ###  ##   # ### ", "1": "  #   ##    #    #    #    #   ### ",
    "2": " ### #   #    #   #   #   #   #####", "3": "#####   #   #     #     ##   # ### ",
    "4": "   #   ##  # # #  ######   #    #  ", "5": "######    ####     #    ##   # ### ",
    "6": "  ##  #   #    #### #   ##   # ### ", "7": "#####    #   #   #   #    #    #   ",
    "8": " ### #   ##   # ### #   ##   # ### ", "9": " ### #   ##   # ####    #   #  ##  ",
    "-": "               #####               ", ">": "#     #     #     #   #   #   #    ",
    ".": "                              ##   ", "_": "                              #####",
    ":": "      ##        ##                 ", "=": "          #####     #####          ",
    "/": "    #    #   #   #   #   #    #    ", "(": "  #   #   #    #    #     #     #  ",
    ")": " #     #     #    #    #   #   #   ", " ": " " * 35, "%": "##   ##  #   #   #   #   #  ##   ##",
}


class Canvas:
    def __init__(self, w, h, bg=(255, 255, 255)):
        self.w, self.h = w, h
        self.px = [bytearray(bytes(bg) * w) for _ in range(h)]

    def rect(self, x0, y0, x1, y1, c):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        for y in range(max(0, y0), min(self.h, y1 + 1)):
            row = self.px[y]
            for x in range(max(0, x0), min(self.w, x1 + 1)):
                row[3 * x:3 * x + 3] = bytes(c)

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        for ch in s.upper():
            g = _FONT.get(ch, _FONT[" "])
            for r in range(7):
                for k in range(5):
                    if g[r * 5 + k] == "#":
                        self.rect(x + k * scale, y + r * scale, x + k * scale + scale - 1,
                                  y + r * scale + scale - 1, c)
            x += 6 * scale

    @staticmethod
    def text_width(s, scale=2):
        return 6 * scale * len(s)

    def png(self, path):
        raw = b"".join(b"\x00" + bytes(r) for r in self.px)

        def chunk(t, d):
            return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xFFFFFFFF)

        data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0)) + \
            chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
        with open(path, "wb") as f:
            f.write(data)


COLOURS = [(31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40), (148, 103, 189)]


def bar_chart(path, title, groups, series, values, ref=1.0, ymax=None):
    """groups: metric names; series: bar names; values[g][s]: number or None (no bar).
    A dashed line at `ref` (the reference cell's ratio, 1)."""
    W, H, left, bottom, top = 900, 420, 60, 70, 50
    c = Canvas(W, H)
    vals = [v for row in values for v in row if v is not None]
    ymax = ymax or max(vals + [ref]) * 1.15
    ph = H - bottom - top
    y_of = lambda v: H - bottom - ph * min(v, ymax) / ymax
    c.text(left, 12, title, scale=2)
    # axes and grid
    c.rect(left, top, left, H - bottom, (0, 0, 0))
    c.rect(left, H - bottom, W - 10, H - bottom, (0, 0, 0))
    step = 1.0 if ymax <= 8 else 2.0 if ymax <= 16 else 5.0
    v = 0.0
    while v <= ymax:
        y = y_of(v)
        c.rect(left - 4, y, left, y, (0, 0, 0))
        c.rect(left + 1, y, W - 10, y, (225, 225, 225))
        lab = f"{v:g}"
        c.text(left - 8 - c.text_width(lab), y - 7, lab)
        v += step
    y = y_of(ref)
    for x in range(left + 1, W - 10, 8):
        c.rect(x, y, x + 3, y, (0, 0, 0))
    gw = (W - 10 - left) / len(groups)
    bw = max(4, int(gw * 0.8 / len(series)))
    for g, name in enumerate(groups):
        x0 = left + g * gw + gw * 0.1
        for s in range(len(series)):
            v = values[g][s]
            if v is None:
                continue
            c.rect(x0 + s * bw, y_of(v), x0 + (s + 1) * bw - 2, H - bottom - 1, COLOURS[s % len(COLOURS)])
            if v > ymax:
                c.text(x0 + s * bw, top - 16, f"{v:.0f}", scale=1)
        c.text(left + g * gw + (gw - c.text_width(name)) / 2, H - bottom + 8, name)
    x = left
    for s, name in enumerate(series):
        c.rect(x, H - 24, x + 14, H - 10, COLOURS[s % len(COLOURS)])
        c.text(x + 20, H - 24, name)
        x += 20 + c.text_width(name) + 30
    c.png(path)
