"""fit.py: the model's parameters from block simulations, and the model's agreement with the transistors.

Currents are in uA and voltages in V. Every function raises FitError on input it cannot use (too few
points, lengths that differ, a value that is not a number, a fit that has no answer), never returns a
guess.
"""
import math


class FitError(Exception):
    pass


def _check(name, *columns, least=2):
    n = len(columns[0])
    for column in columns:
        if len(column) != n:
            raise FitError(f"{name}: columns of {len(columns[0])} and {len(column)} points")
        for value in column:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{name}: {value!r} is not a finite number")
    if n < least:
        raise FitError(f"{name}: {n} points, at least {least} needed")


def line(x, y):
    """Least-squares y = slope x + intercept; returns (slope, intercept)."""
    _check("line", x, y)
    n = len(x)
    mx = sum(x) / n
    my = sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise FitError("line: x does not vary")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx


def _golden(f, lo, hi, steps=80):
    """Minimum of f on [lo, hi] on a log scale (lo > 0), by golden section after a coarse scan."""
    grid = [lo * (hi / lo) ** (i / 40) for i in range(41)]
    values = [f(g) for g in grid]
    i = min(range(len(grid)), key=values.__getitem__)
    a = math.log(grid[max(i - 1, 0)])
    b = math.log(grid[min(i + 1, len(grid) - 1)])
    r = (math.sqrt(5) - 1) / 2
    c, d = b - r * (b - a), a + r * (b - a)
    fc, fd = f(math.exp(c)), f(math.exp(d))
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - r * (b - a)
            fc = f(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + r * (b - a)
            fd = f(math.exp(d))
    return math.exp((a + b) / 2)


def transconductor(v, x, span=0.3):
    """x = XS tanh(GM v / XS) over |v| <= span: returns (GM in uA/V, XS in uA).

    GM and XS are fitted together; a curve that falls with v has a negative GM and is refused, as is one
    that bends the wrong way (no compression)."""
    _check("transconductor", v, x, least=5)
    pts = [(a, b) for a, b in zip(v, x) if abs(a) <= span]
    if len(pts) < 5:
        raise FitError("transconductor: fewer than 5 points within the span")
    vs = [p[0] for p in pts]
    xs = [p[1] for p in pts]
    gm0, _ = line([a for a in vs if abs(a) <= span / 10] or vs, [b for a, b in pts if abs(a) <= span / 10] or xs)
    if gm0 <= 0:
        raise FitError(f"transconductor: small-signal slope {gm0:.4g} uA/V is not positive")

    def error(sat, gm):
        return sum((b - sat * math.tanh(gm * a / sat)) ** 2 for a, b in pts)

    def best_gm(sat):
        # for one XS, the GM that fits best, searched near the small-signal slope
        return _golden(lambda g: error(sat, g), gm0 * 0.8, gm0 * 1.25, steps=40)

    xmax = max(abs(b) for b in xs)
    sat = _golden(lambda s: error(s, best_gm(s)), xmax * 0.5, xmax * 200)
    gm = best_gm(sat)
    if sat >= xmax * 199:
        raise FitError("transconductor: no compression in the curve")
    return gm, sat


def combiner(u, currents):
    """For each input k, in_k = gain_k u_k + offset_k, where u[k] lists the drive x_I cos + x_Q sin that
    input k sees at each point; returns a list of (gain, offset)."""
    if len(u) != len(currents) or not u:
        raise FitError("combiner: drives and currents for different inputs")
    return [line(uk, ik) for uk, ik in zip(u, currents)]


def soft_max(values, width):
    """width ln(sum exp(v / width)), computed about the largest value."""
    top = max(values)
    return top + width * math.log(sum(math.exp((v - top) / width) for v in values))


def core(inputs, i_a, lo=1e-4, hi=5.0):
    """i_a = gain soft_max(inputs, W) + pedestal: returns (W in uA, gain, pedestal).

    inputs[p] holds the eight input currents at point p. W is searched from lo to hi uA. A corner sharper
    than the data resolve comes out at lo, a hard max; an answer at hi means the output follows no max, and
    is refused."""
    if len(inputs) != len(i_a) or len(inputs) < 3:
        raise FitError("core: inputs and outputs of different lengths, or fewer than 3 points")
    for row in inputs:
        _check("core", row, least=1)
    _check("core", i_a)

    def error(w):
        s = [soft_max(row, w) for row in inputs]
        g, p = line(s, i_a)
        return sum((b - (g * a + p)) ** 2 for a, b in zip(s, i_a))

    w = _golden(error, lo, hi)
    if w > hi / 1.05:
        raise FitError(f"core: corner width {w:.4g} uA at the top of its search range")
    gain, pedestal = line([soft_max(row, w) for row in inputs], i_a)
    if gain <= 0:
        raise FitError(f"core: gain {gain:.4g} is not positive")
    return w, gain, pedestal


def mirror(i_a, i_out):
    """i_out = gain i_a + pedestal: returns (gain, pedestal)."""
    return line(i_a, i_out)


def pole(freq, mag):
    """The first frequency where |H| falls through |H| at the first point / sqrt(2), linear between
    samples; freq must rise."""
    _check("pole", freq, mag, least=3)
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise FitError("pole: frequencies do not rise")
    level = mag[0] / math.sqrt(2)
    for i in range(1, len(mag)):
        if mag[i] <= level < mag[i - 1]:
            t = (mag[i - 1] - level) / (mag[i - 1] - mag[i])
            return freq[i - 1] + t * (freq[i] - freq[i - 1])
    raise FitError("pole: the transfer never falls 3 dB")


def agreement(model, transistors):
    """Worst |model - transistors| over the points, and the index of that point."""
    _check("agreement", model, transistors, least=1)
    worst = max(range(len(model)), key=lambda i: abs(model[i] - transistors[i]))
    return abs(model[worst] - transistors[worst]), worst


def ripple(values, pedestal):
    """(max - min) / (mean - pedestal) in %, of one amplitude's outputs over phase, as the tone bench
    reads OUT; the mean must stand above the pedestal."""
    _check("ripple", values, least=2)
    mean = sum(values) / len(values) - pedestal
    if mean <= 0:
        raise FitError("ripple: mean not above the pedestal")
    return (max(values) - min(values)) / mean * 100


def read_columns(path, names):
    """Columns of a whitespace table whose first line names them (ngspice wrdata with wr_vecnames and
    wr_singlescale); returns a dict name -> list. A missing file, name or number raises FitError."""
    try:
        with open(path) as f:
            lines = [l.split() for l in f if l.strip()]
    except OSError as e:
        raise FitError(f"{path}: {e.strerror}")
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    header = lines[0]
    out = {}
    for name in names:
        if name not in header:
            raise FitError(f"{path}: no column {name}")
        j = header.index(name)
        column = []
        for row in lines[1:]:
            if len(row) != len(header):
                raise FitError(f"{path}: a row of {len(row)} fields under {len(header)} names")
            try:
                value = float(row[j])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FitError(f"{path}: {row[j]!r} in column {name} is not a finite number")
            column.append(value)
        out[name] = column
    return out
