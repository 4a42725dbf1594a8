"""A tiny PNG writer (stdlib zlib/struct): polylines, filled rectangles, 5x7 digits/letters."""
import struct
import zlib

FONT = {  # 3x5 glyphs, rows top to bottom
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


class Canvas:
    def __init__(self, w, h, bg=(255, 255, 255)):
        self.w, self.h = w, h
        self.px = bytearray(bytes(bg) * (w * h))

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            i = 3 * (y * self.w + x)
            self.px[i:i + 3] = bytes(c)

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

    def rect(self, x0, y0, x1, y1, c):
        for y in range(int(min(y0, y1)), int(max(y0, y1))):
            for x in range(int(min(x0, x1)), int(max(x0, x1))):
                self.set(x, y, c)

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        for ch in s:
            g = FONT.get(ch, FONT.get(ch.upper(), FONT[" "]))
            for r in range(5):
                for k in range(3):
                    if g[3 * r + k] == "1":
                        self.rect(x + k * scale, y + r * scale, x + (k + 1) * scale, y + (r + 1) * scale, c)
            x += 4 * scale

    def save(self, path):
        raw = b"".join(b"\x00" + bytes(self.px[3 * self.w * y:3 * self.w * (y + 1)]) for y in range(self.h))
        chunk = lambda t, d: struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xffffffff)
        with open(path, "wb") as f:
            f.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
                    + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


COLOURS = [(200, 0, 0), (0, 90, 200), (0, 150, 0), (220, 140, 0), (120, 0, 160), (0, 160, 160),
           (90, 90, 90), (200, 0, 150)]


def plot(path, series, xr, yr, title="", w=800, h=360, xlabel="", ylabel=""):
    """series: [(label, xs, ys)]; axes ranges xr=(x0,x1), yr=(y0,y1)."""
    c = Canvas(w, h)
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
        col = COLOURS[i % len(COLOURS)]
        pts = [(X(x), Y(max(yr[0], min(yr[1], y)))) for x, y in zip(xs, ys) if xr[0] <= x <= xr[1]]
        c.polyline(pts, col, 2)
        c.text(w - R - 130, T + 14 * i, label, col, scale=2)
    c.save(path)


def bars(path, items, title="", w=800, h=360, ymax=None):
    """items: [(label, value or None, colour index)]; None drawn as a hatched 'none' bar."""
    c = Canvas(w, h)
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
        col = COLOURS[ci % len(COLOURS)]
        if v is None:
            c.rect(x0, T, x0 + bw - 6, T + 4, col)
            c.text(x0, T + 8, ">", col, 2)
        else:
            c.rect(x0, h - B - min(v, ymax) / ymax * (h - T - B), x0 + bw - 6, h - B, col)
        for j, ch in enumerate(label[:12]):
            c.text(x0, h - B + 6 + j * 0 , "", col)
        # vertical label
        for j, ch in enumerate(label[:10]):
            c.text(x0 + 2, h - B + 4 + 8 * j, ch, (0, 0, 0), scale=1)
    c.text(L, 6, title, scale=2)
    c.save(path)
