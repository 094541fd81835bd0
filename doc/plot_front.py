import math
import re
import struct
import sys
import zlib

# 3x5 digits for the tick labels
FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010",
}
WIDTH, HEIGHT, LEFT, BOTTOM, TOP, RIGHT = 480, 320, 50, 40, 15, 15


def read_front(path):
    points, choices = [], {}
    lines = open(path).read().split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith("| Supply mA |"))
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        points.append((float(cells[0]), float(cells[7])))
    for line in lines:
        found = re.match(r"^(Least current|Sensitivity): .*, ([0-9.]+) mA, worst sensitivity ([0-9.]+) uApp", line)
        if found:
            choices[found.group(1)] = (float(found.group(2)), float(found.group(3)))
    if not points:
        sys.exit("no front in " + path)
    return points, choices


def main(source, target):
    points, choices = read_front(source)
    pixels = [[(255, 255, 255)] * WIDTH for _ in range(HEIGHT)]

    def put(x, y, colour):
        if 0 <= x < WIDTH and 0 <= y < HEIGHT:
            pixels[y][x] = colour

    def text(x, y, string):
        for offset, char in enumerate(string):
            for index, bit in enumerate(FONT.get(char, "0" * 15)):
                if bit == "1":
                    for dx in range(2):
                        for dy in range(2):
                            put(x + offset * 8 + (index % 3) * 2 + dx, y + (index // 3) * 2 + dy, (0, 0, 0))

    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    x0, x1 = min(xs) - 0.5, max(xs) + 0.5
    y0, y1 = min(ys) - 0.5, max(ys) + 0.5

    def place(x, y):
        px = LEFT + round((x - x0) / (x1 - x0) * (WIDTH - LEFT - RIGHT))
        py = HEIGHT - BOTTOM - round((y - y0) / (y1 - y0) * (HEIGHT - BOTTOM - TOP))
        return px, py

    # AXES AND TICKS
    for x in range(LEFT, WIDTH - RIGHT):
        put(x, HEIGHT - BOTTOM, (0, 0, 0))
    for y in range(TOP, HEIGHT - BOTTOM):
        put(LEFT, y, (0, 0, 0))
    for tick in range(int(x0) + 1, int(x1) + 1):
        px, py = place(tick, y0)
        for dy in range(5):
            put(px, py + dy, (0, 0, 0))
        text(px - 4, py + 10, str(tick))
    for tick in range(int(y0) + 1, int(y1) + 1):
        px, py = place(x0, tick)
        for dx in range(5):
            put(px - dx, py, (0, 0, 0))
        text(px - 30, py - 5, str(tick))

    # FRONT, THEN THE CHOICES: least current in blue, sensitivity in red
    previous = None
    for point in points:
        px, py = place(*point)
        if previous:
            steps = max(abs(px - previous[0]), abs(py - previous[1]), 1)
            for step in range(steps + 1):
                put(previous[0] + (px - previous[0]) * step // steps, previous[1] + (py - previous[1]) * step // steps,
                    (120, 120, 120))
        for dx in range(-2, 3):
            for dy in range(-2, 3):
                put(px + dx, py + dy, (0, 0, 0))
        previous = (px, py)
    for name, colour in (("Least current", (0, 0, 220)), ("Sensitivity", (220, 0, 0))):
        if name in choices:
            px, py = place(*choices[name])
            for radius in (6, 7):
                for angle in range(360):
                    put(px + round(radius * math.cos(math.radians(angle))),
                        py + round(radius * math.sin(math.radians(angle))), colour)

    raw = b"".join(b"\x00" + bytes(v for pixel in row for v in pixel) for row in pixels)

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    with open(target, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", WIDTH, HEIGHT, 8, 2, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_front.py SIZE_MD PNG")
    main(sys.argv[1], sys.argv[2])
