# run by QT_QPA_PLATFORM=offscreen klayout -z -rd plot=tuning|keying -rd png=... -r tools/plot_curves.py
# with tt, slow, fast (tuning run folders) and model_CORNER (fitted parameters), or keying (keying run folder)
import math
import os
import re

width = 640
height = 400
font_pixels = 11
corners = ["tt", "slow", "fast"]
colours = {"tt": (0, 90, 180), "slow": (200, 40, 30), "fast": (20, 140, 60)}
codes = range(64)
centre_top = (pya.Qt.AlignHCenter | pya.Qt.AlignTop).to_i()
right_middle = (pya.Qt.AlignRight | pya.Qt.AlignVCenter).to_i()
left_top = (pya.Qt.AlignLeft | pya.Qt.AlignTop).to_i()
centre = pya.Qt.AlignCenter.to_i()


def setting(name):
    return str(globals().get(name, "") or "")


def fail(message):
    raise RuntimeError("plot_curves: " + message)


# run data

def tuning_frequencies(folder):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        fail(path + ": no such file")
    frequencies = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"\s*f_c(\d+)_ghz\s*=\s*(\S+)", line)
            if match:
                frequencies[int(match.group(1))] = float(match.group(2))
    if not frequencies:
        fail(path + ": no f_cN_ghz figures")
    return frequencies


def model_parameters(path):
    if not os.path.isfile(path):
        fail(path + ": no such file")
    parameters = {}
    with open(path) as lines:
        for line in lines:
            fields = line.split()
            if len(fields) == 2 and not fields[0].startswith("#"):
                parameters[fields[0]] = float(fields[1])
    names = ["inductance_h", "resistance_ohm", "capacitance_f"] + ["bit%d_f" % bit for bit in range(6)]
    missing = [name for name in names if name not in parameters]
    if missing:
        fail(path + ": no " + ", ".join(missing))
    return parameters


def model_frequency(parameters, code):
    inductance = parameters["inductance_h"]
    resistance = parameters["resistance_ohm"]
    capacitance = parameters["capacitance_f"]
    for bit in range(6):
        if code >> bit & 1:
            capacitance += parameters["bit%d_f" % bit]
    omega_squared = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        return None
    return math.sqrt(omega_squared) / (2.0 * math.pi) / 1e9


# an ngspice wrdata file with its header line of vector names
def read_wave(path, names):
    if not os.path.isfile(path):
        fail(path + ": no such file")
    with open(path) as wave:
        header = wave.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            fail(path + ": no column " + ", ".join(missing))
        columns = [header.index(name) for name in names]
        values = [[] for name in names]
        for number, line in enumerate(wave, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                fail("%s:%d: %d fields, header has %d" % (path, number, len(fields), len(header)))
            for column, series in zip(columns, values):
                series.append(float(fields[column]))
    if len(values[0]) < 2:
        fail(path + ": fewer than two rows")
    return values


def crossings(time, values, level, sense):
    edges = []
    for index in range(1, len(time)):
        before = values[index - 1] - level
        after = values[index] - level
        if (sense > 0 and before < 0 <= after) or (sense < 0 and before >= 0 > after):
            fraction = before / (before - after)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


# drawing

def nice_ticks(low, high, count):
    raw = (high - low) / max(count, 1)
    scale = 10 ** math.floor(math.log10(raw))
    step = next(scale * factor for factor in (1, 2, 2.5, 5, 10) if scale * factor >= raw)
    first = math.ceil(low / step - 1e-9) * step
    ticks = []
    value = first
    while value <= high + step * 1e-9:
        ticks.append(round(value, 12))
        value += step
    decimals = max(0, -int(math.floor(math.log10(step) + 1e-9)))
    if step * 10 ** decimals % 1 > 1e-9:
        decimals += 1
    return ticks, decimals


def pen(colour, line_width=1.0, style=None):
    result = pya.QPen(pya.QColor(*colour))
    result.setWidthF(line_width)
    if style is not None:
        result.setStyle(style)
    return result


class Axes:
    def __init__(self, painter, left, top, right, bottom, x_range, y_range):
        self.painter = painter
        self.left, self.top, self.right, self.bottom = left, top, right, bottom
        self.x_low, self.x_high = x_range
        self.y_low, self.y_high = y_range

    def x(self, value):
        return self.left + (value - self.x_low) / (self.x_high - self.x_low) * (self.right - self.left)

    def y(self, value):
        return self.bottom - (value - self.y_low) / (self.y_high - self.y_low) * (self.bottom - self.top)

    def frame(self, x_label, y_label, x_count=8, y_count=5, x_ticks=None):
        painter = self.painter
        painter.setPen(pen((0, 0, 0)))
        painter.drawRect(self.box())
        metrics = pya.QFontMetrics(painter.font)

        ticks, decimals = x_ticks if x_ticks else nice_ticks(self.x_low, self.x_high, x_count)
        for value in ticks:
            position = self.x(value)
            painter.drawLine(pya.QPointF(position, self.bottom), pya.QPointF(position, self.bottom + 4))
            text = "%.*f" % (decimals, value)
            painter.drawText(pya.QRectF(position - 40, self.bottom + 5, 80, metrics.height()),
                             centre_top, text)
        painter.drawText(pya.QRectF(self.left, self.bottom + 5 + metrics.height(), self.right - self.left,
                                    metrics.height()), centre_top, x_label)

        ticks, decimals = nice_ticks(self.y_low, self.y_high, y_count)
        label_width = 0
        for value in ticks:
            position = self.y(value)
            painter.drawLine(pya.QPointF(self.left - 4, position), pya.QPointF(self.left, position))
            text = "%.*f" % (decimals, value)
            label_width = max(label_width, metrics.horizontalAdvance(text))
            box = pya.QRectF(self.left - 86, position - metrics.height() / 2.0, 80, metrics.height())
            painter.drawText(box, right_middle, text)
        painter.save()
        middle = (self.top + self.bottom) / 2.0
        painter.translate(self.left - 10 - label_width - metrics.height() / 2.0, middle)
        painter.rotate(-90)
        painter.drawText(pya.QRectF(-100, -metrics.height() / 2.0, 200, metrics.height()),
                         centre, y_label)
        painter.restore()

    def box(self):
        return pya.QRectF(self.left, self.top, self.right - self.left, self.bottom - self.top)

    def clip(self):
        self.painter.setClipRect(self.box())

    def unclip(self):
        self.painter.setClipping(False)

    def marker(self, x_value, colour, style):
        self.painter.setPen(pen(colour, 1.0, style))
        position = self.x(x_value)
        self.painter.drawLine(pya.QPointF(position, self.top), pya.QPointF(position, self.bottom))

    def title(self, text):
        metrics = pya.QFontMetrics(self.painter.font)
        self.painter.setPen(pen((0, 0, 0)))
        self.painter.drawText(pya.QRectF(self.left, self.top - metrics.height() - 3, self.right - self.left,
                                         metrics.height()), left_top, text)


def draw_point(painter, x, y, shape, colour):
    painter.setPen(pen(colour, 1.2))
    painter.setBrush(pya.QBrush(pya.QColor(*colour)))
    if shape == "circle":
        painter.drawEllipse(pya.QPointF(x, y), 3.2, 3.2)
    elif shape == "square":
        painter.drawRect(pya.QRectF(x - 3, y - 3, 6, 6))
    else:
        painter.drawPolygon(pya.QPolygonF([pya.QPointF(x, y - 4), pya.QPointF(x + 4, y + 3),
                                           pya.QPointF(x - 4, y + 3)]))
    painter.setBrush(pya.QBrush())


# Entries are (text, draw) pairs, and draw paints a 20 px sample at (x, y).
def legend(painter, entries, left, top):
    metrics = pya.QFontMetrics(painter.font)
    x = left
    for text, draw in entries:
        draw(x + 10, top + metrics.height() / 2.0)
        painter.setPen(pen((0, 0, 0)))
        painter.drawText(pya.QPointF(x + 24, top + metrics.ascent()), text)
        x += 24 + metrics.horizontalAdvance(text) + 18


def new_image():
    image = pya.QImage(width, height, pya.QImage.Format_RGB32)
    image.fill(pya.QColor(255, 255, 255))
    painter = pya.QPainter(image)
    painter.setRenderHint(pya.QPainter.Antialiasing, True)
    font = pya.QFont("DejaVu Sans")
    font.setPixelSize(font_pixels)
    painter.setFont(font)
    return image, painter


# frequency against code

def plot_tuning(painter):
    measured = {}
    models = {}
    for corner in corners:
        if setting(corner):
            measured[corner] = tuning_frequencies(setting(corner))
        if setting("model_" + corner):
            parameters = model_parameters(setting("model_" + corner))
            models[corner] = {code: model_frequency(parameters, code) for code in codes}
    if not measured:
        fail("no tuning run folder given (tt, slow or fast)")

    values = [value for frequencies in measured.values() for value in frequencies.values()]
    values += [value for line in models.values() for value in line.values() if value is not None]
    margin = (max(values) - min(values)) * 0.06
    frequency_range = (min(values) - margin, max(values) + margin)
    axes = Axes(painter, 78, 44, width - 20, height - 46, (-1, 64), frequency_range)
    axes.frame("bank code", "carrier frequency (GHz)",
               x_ticks=([0, 8, 16, 24, 32, 40, 48, 56, 63], 0))

    axes.clip()
    for corner, line in models.items():
        painter.setPen(pen(colours[corner], 1.3))
        points = [pya.QPointF(axes.x(code), axes.y(value))
                  for code, value in sorted(line.items()) if value is not None]
        painter.drawPolyline(pya.QPolygonF(points))
    shapes = {"tt": "circle", "slow": "square", "fast": "triangle"}
    for corner, frequencies in measured.items():
        for code, value in sorted(frequencies.items()):
            draw_point(painter, axes.x(code), axes.y(value), shapes[corner], colours[corner])
    axes.unclip()

    entries = []
    for corner in corners:
        if corner in measured:
            def point_sample(x, y, corner=corner):
                draw_point(painter, x, y, shapes[corner], colours[corner])
            entries.append(("%s, transistors" % corner, point_sample))
    for corner in corners:
        if corner in models:
            def line_sample(x, y, corner=corner):
                painter.setPen(pen(colours[corner], 1.3))
                painter.drawLine(pya.QPointF(x - 10, y), pya.QPointF(x + 10, y))
            entries.append(("%s, model" % corner, line_sample))
    legend(painter, entries, axes.left, 12)


# keyed envelope

def plot_keying(painter):
    folder = setting("keying")
    if not folder:
        fail("no keying run folder given (keying)")
    names = ["time", "iloop", "en", "data", "drive"]
    time, current, enable, data, drive = read_wave(os.path.join(folder, "keying.txt"), names)
    time = [value * 1e9 for value in time]
    current = [value * 1e3 for value in current]

    # pin edges at half the supply
    level = max(enable) / 2.0
    enable_rises = crossings(time, enable, level, 1)
    data_falls = crossings(time, data, level, -1)
    enable_edges = enable_rises + crossings(time, enable, level, -1)
    data_edges = crossings(time, data, level, 1) + data_falls
    if not enable_rises or not data_falls:
        fail("no enable rise or no data fall in the keying record")
    enable_rise = enable_rises[0]
    data_fall = next((edge for edge in data_falls if edge > enable_rise), None)
    if data_fall is None:
        fail("no data fall after the enable rise")
    # the driver's key rises at done, with the oscillator already running
    drive_edges = crossings(time, drive, level, 1) + crossings(time, drive, level, -1)
    done_rise = next((edge for edge in crossings(time, drive, level, 1) if edge > enable_rise), None)
    if done_rise is None:
        fail("no drive rise after the enable rise")

    peak = max(abs(value) for value in current) * 1.1
    enable_colour = (200, 40, 30)
    data_colour = (20, 140, 60)
    drive_colour = (120, 60, 160)

    whole = Axes(painter, 70, 44, width - 20, 186, (time[0], time[-1]), (-peak, peak))
    rise = Axes(painter, 70, 248, 325, height - 46, (done_rise - 5, done_rise + 25), (-peak, peak))
    fall = Axes(painter, 385, 248, width - 20, height - 46, (data_fall - 2, data_fall + 6), (-peak, peak))

    # the record as a band of each pixel column's extremes
    whole.clip()
    painter.setPen(pen((0, 90, 180), 1.0))
    columns = {}
    for moment, value in zip(time, current):
        column = int(whole.x(moment))
        low, high = columns.get(column, (value, value))
        columns[column] = (min(low, value), max(high, value))
    for column, (low, high) in columns.items():
        x = column + 0.5
        painter.drawLine(pya.QPointF(x, whole.y(low)), pya.QPointF(x, whole.y(high) + 0.01))
    whole.unclip()

    for axes in (rise, fall):
        axes.clip()
        painter.setPen(pen((0, 90, 180), 0.8))
        points = [pya.QPointF(axes.x(moment), axes.y(value))
                  for moment, value in zip(time, current) if axes.x_low - 0.1 <= moment <= axes.x_high + 0.1]
        painter.drawPolyline(pya.QPolygonF(points))
        axes.unclip()

    for axes in (whole, rise, fall):
        axes.clip()
        for edge in enable_edges:
            axes.marker(edge, enable_colour, pya.Qt.DashLine)
        for edge in data_edges:
            axes.marker(edge, data_colour, pya.Qt.DashLine)
        for edge in drive_edges:
            axes.marker(edge, drive_colour, pya.Qt.DotLine)
        axes.unclip()

    whole.frame("time (ns)", "loop current (mA)", x_count=8, y_count=4)
    rise.frame("time (ns)", "loop current (mA)", x_count=6, y_count=4)
    fall.frame("time (ns)", "loop current (mA)", x_count=4, y_count=4)
    rise.title("rise at done")
    fall.title("fall after data")

    def band_sample(x, y):
        painter.setPen(pen((0, 90, 180), 1.0))
        painter.drawLine(pya.QPointF(x - 10, y), pya.QPointF(x + 10, y))

    def edge_sample(colour):
        def draw(x, y):
            painter.setPen(pen(colour, 1.0, pya.Qt.DashLine))
            painter.drawLine(pya.QPointF(x, y - 6), pya.QPointF(x, y + 6))
        return draw

    legend(painter, [("loop current", band_sample), ("en edge", edge_sample(enable_colour)),
                     ("data edge", edge_sample(data_colour)), ("drive edge", edge_sample(drive_colour))],
           whole.left, 12)


plots = {"tuning": plot_tuning, "keying": plot_keying}
if setting("plot") not in plots:
    fail("plot must be tuning or keying")
if not setting("png"):
    fail("no png given")

# The painter must end before the image is released, or KLayout crashes on an error.
image, painter = new_image()
try:
    plots[setting("plot")](painter)
finally:
    painter.end()
if not image.save(setting("png"), "PNG"):
    fail(setting("png") + ": not written")
