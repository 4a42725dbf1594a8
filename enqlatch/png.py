"""PNG pictures with nothing but the standard library (zlib, struct): a canvas (pixels, lines,
filled rectangles, two bitmap fonts) and the plots built on it: `plot` (waveforms) and `bars` (the
SEU report), `bar_chart` (grouped bars with a reference line, the latch comparison)."""
import struct
import zlib

FONT5X7 = {  # 5x7 glyphs, rows top to bottom, '#' = ink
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

FONT3X5 = {  # 3x5 glyphs, rows top to bottom, "1" = ink
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "N": "101111111111101", "Q": "111101101111011", "D": "110101101101110",
    "T": "111010010010010", "X": "101101010101101", "S": "111100111001111", "L": "100100100100111",
    "H": "101101111101101", "f": "011100110100100", "C": "111100100100111", "n": "000110101101101",
    "s": "000011110011110", "V": "101101101101010", "I": "111010010010111", "K": "101110100110101",
    "A": "010101111101101", "B": "110101110101110", "M": "101111111101101", "R": "110101110101101",
    "P": "110101110100100", "E": "111100110100111", "G": "111100101101111", "O": "111101101101111",
    "U": "101101101101111", "Y": "101101010010010", "W": "101101111111101", "F": "111100110100100",
    "/": "001001010100100", "_": "000000000000111", ":": "000010000010000", "(": "010100100100010",
    ")": "010001001001010", "+": "000010111010000", "=": "000111000111000", ",": "000000000010100",
}

FONTS = {"3x5": (FONT3X5, 3, 5, 4, "1"), "5x7": (FONT5X7, 5, 7, 6, "#")}   # glyphs, w, h, advance, ink


class Canvas:
    """RGB pixels, row by row; (0, 0) is the top left corner.  `font`: "5x7" or "3x5"."""

    def __init__(self, w, h, bg=(255, 255, 255), font="5x7"):
        self.w, self.h = w, h
        self.font = font
        self.px = [bytearray(bytes(bg) * w) for _ in range(h)]

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            self.px[y][3 * x:3 * x + 3] = bytes(c)

    def line(self, x0, y0, x1, y1, c, width=1):
        x0, y0, x1, y1 = int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1))
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        err = dx + dy
        while True:
            for a in range(width):
                for b in range(width):
                    self.set(x0 + a - width // 2, y0 + b - width // 2, c)
            if x0 == x1 and y0 == y1:
                break
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    def polyline(self, pts, c, width=1):
        for (a, b), (p, q) in zip(pts, pts[1:]):
            self.line(a, b, p, q, c, width)

    def fill(self, x0, y0, x1, y1, c):
        """Pixels int(min) <= x < int(max), likewise y (the far edges excluded)."""
        for y in range(max(0, int(min(y0, y1))), min(self.h, int(max(y0, y1)))):
            row = self.px[y]
            for x in range(max(0, int(min(x0, x1))), min(self.w, int(max(x0, x1)))):
                row[3 * x:3 * x + 3] = bytes(c)

    def rect(self, x0, y0, x1, y1, c=(0, 0, 0)):
        """Pixels from int(x0) to int(x1) inclusive, likewise y (either order)."""
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.fill(x0, y0, x1 + 1, y1 + 1, c)

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        glyphs, gw, gh, adv, ink = FONTS[self.font]
        for ch in s:
            g = glyphs.get(ch, glyphs.get(ch.upper(), glyphs[" "]))
            for r in range(gh):
                for k in range(gw):
                    if g[gw * r + k] == ink:
                        self.fill(x + k * scale, y + r * scale, x + (k + 1) * scale, y + (r + 1) * scale, c)
            x += adv * scale

    def text_width(self, s, scale=2):
        return FONTS[self.font][3] * scale * len(s)

    def save(self, path):
        raw = b"".join(b"\x00" + bytes(r) for r in self.px)

        def chunk(t, d):
            return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xFFFFFFFF)

        data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0)) + \
            chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
        with open(path, "wb") as f:
            f.write(data)


LINE_COLOURS = [(200, 0, 0), (0, 90, 200), (0, 150, 0), (220, 140, 0), (120, 0, 160), (0, 160, 160),
           (90, 90, 90), (200, 0, 150)]

BAR_COLOURS = [(31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40), (148, 103, 189)]


def plot(path, series, xr, yr, title="", w=800, h=360, xlabel="", ylabel=""):
    """series: [(label, xs, ys)]; axes ranges xr=(x0,x1), yr=(y0,y1)."""
    c = Canvas(w, h, font="3x5")
    L, R, T, B = 60, 20, 30, 40
    X = lambda x: L + (x - xr[0]) / (xr[1] - xr[0]) * (w - L - R)
    Y = lambda y: h - B - (y - yr[0]) / (yr[1] - yr[0]) * (h - T - B)
    c.polyline([(L, T), (L, h - B), (w - R, h - B)], (0, 0, 0))
    for k in range(6):
        xv = xr[0] + (xr[1] - xr[0]) * k / 5
        c.text(X(xv) - 10, h - B + 6, f"{xv:.3g}", scale=2)
        yv = yr[0] + (yr[1] - yr[0]) * k / 5
        c.text(4, Y(yv) - 5, f"{yv:.3g}", scale=2)
        c.line(L - 4, Y(yv), L, Y(yv), (0, 0, 0))
    c.text(L, 6, title, scale=2)
    c.text(w - R - 8 * len(xlabel), h - 14, xlabel, scale=2)
    for i, (label, xs, ys) in enumerate(series):
        col = LINE_COLOURS[i % len(LINE_COLOURS)]
        pts = [(X(x), Y(max(yr[0], min(yr[1], y)))) for x, y in zip(xs, ys) if xr[0] <= x <= xr[1]]
        c.polyline(pts, col, 2)
        c.text(w - R - 130, T + 14 * i, label, col, scale=2)
    c.save(path)


def bars(path, items, title="", w=800, h=360, ymax=None):
    """items: [(label, value or None, colour index)]; None drawn as a hatched 'none' bar."""
    c = Canvas(w, h, font="3x5")
    L, R, T, B = 60, 10, 30, 90
    ymax = ymax or max(v for _, v, _ in items if v) * 1.1
    n = len(items)
    bw = (w - L - R) / n
    c.polyline([(L, T), (L, h - B), (w - R, h - B)], (0, 0, 0))
    for k in range(6):
        yv = ymax * k / 5
        y = h - B - yv / ymax * (h - T - B)
        c.text(4, y - 5, f"{yv:.3g}", scale=2)
    for i, (label, v, ci) in enumerate(items):
        x0 = L + i * bw + 3
        col = LINE_COLOURS[ci % len(LINE_COLOURS)]
        if v is None:
            c.fill(x0, T, x0 + bw - 6, T + 4, col)
            c.text(x0, T + 8, ">", col, 2)
        else:
            c.fill(x0, h - B - min(v, ymax) / ymax * (h - T - B), x0 + bw - 6, h - B, col)
        # vertical label
        for j, ch in enumerate(label[:10]):
            c.text(x0 + 2, h - B + 4 + 8 * j, ch, (0, 0, 0), scale=1)
    c.text(L, 6, title, scale=2)
    c.save(path)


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
            c.rect(x0 + s * bw, y_of(v), x0 + (s + 1) * bw - 2, H - bottom - 1, BAR_COLOURS[s % len(BAR_COLOURS)])
            if v > ymax:
                c.text(x0 + s * bw, top - 16, f"{v:.0f}", scale=1)
        c.text(left + g * gw + (gw - c.text_width(name)) / 2, H - bottom + 8, name)
    x = left
    for s, name in enumerate(series):
        c.rect(x, H - 24, x + 14, H - 10, BAR_COLOURS[s % len(BAR_COLOURS)])
        c.text(x + 20, H - 24, name)
        x += 20 + c.text_width(name) + 30
    c.save(path)
