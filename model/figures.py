# ============================================================================
# figures.py  -  measured block figures of one corner
# ============================================================================

import json
import math
from dataclasses import MISSING, asdict, dataclass, field

BANDS = (0, 1, 2, 3)

SCALARS = ("vtop", "vbot", "t_rst", "i_leak_hold", "i_leak_track", "c_filter", "tau_bias")

# Monitor and detector figures, measured together. A set without them
# serves only a model whose flags are not read (a step in tracking).
FLAGS = ("vc_high_trip", "vc_low_trip", "window_fraction", "early_threshold", "miss_fraction")
INTERPOLATIONS = ("linear", "reciprocal")

# Share of the delay over which a period differs from the lock delay
# before its slope is no longer followed
PERIOD_REACH = 0.3

POSITIVE = ("vtop", "vbot", "t_rst", "c_filter")
POSITIVE_FLAGS = ("window_fraction", "miss_fraction")


@dataclass
class BlockFigures:
    """One corner's block figures, read by the phase model.

    Delays are buffered S0 to buffered S8 in seconds, currents in amperes and
    positive, leakage is the net current into Vc (positive raises Vc). The
    detector's near window and the monitor's miss window are thresholds
    divided by the period at which they were measured. early_threshold holds,
    for each band, the smallest gap from an fb edge to the next ref edge that
    the detector reads as early with the bias at vtop, in seconds at the
    detector's pins, because the ramp current follows the band's current and
    not the period. They and the vc window trips may be left out
    together, for a model that runs without its flags, and such a set may
    hold the delay tables of some bands only (the band of a step). pump_scale is the
    pump current of each band over that of the band in which i_up and i_dn
    were measured, and precharge_slew is the rate at which precharge moves Vc towards vtop.
    tau_band holds the bias pole of each band where it was measured apart,
    and tau_bias, the largest of them, stands in for a band without one.
    first_delay_table, where given, is the delay of the first edge through a
    line that was empty, which is the edge that a band test reads.

    With interpolation "reciprocal", delays between points follow a cubic
    through 1/delay, which is near linear in Vc because the delay goes with
    one over the line current, and the delay table holds the lock delay
    (the delay when the period equals it). period_slope then gives the
    slope of the delay against the period at each point, so the delay at
    another period moves along it, by at most period_reach of the delay.
    The slope is the local one at lock, from steps of 2 % of the period on
    either side of the lock delay, and the lock delay is read within 1 % of
    its period. Further below lock the delay follows the period more
    steeply, which the table leaves out.
    """

    corner: str
    vtop: float
    vbot: float
    delay_table: dict
    i_up: list
    i_dn: list
    t_rst: float
    i_leak_hold: float
    i_leak_track: float
    c_filter: float
    tau_bias: float
    vc_high_trip: float = None
    vc_low_trip: float = None
    window_fraction: float = None
    early_threshold: dict = None
    miss_fraction: float = None
    pump_scale: dict = field(default_factory=lambda: {band: 1.0 for band in BANDS})
    precharge_slew: float = 1e8
    tau_band: dict = field(default_factory=dict)
    first_delay_table: dict = field(default_factory=dict)
    period_slope: dict = field(default_factory=dict)
    interpolation: str = "linear"
    generator: str = ""
    source: str = ""

    def __post_init__(self):
        self.delay_table = {int(band): [list(map(float, point)) for point in table]
                            for band, table in self.delay_table.items()}
        self.first_delay_table = {int(band): [list(map(float, point)) for point in table]
                                  for band, table in self.first_delay_table.items()}
        self.period_slope = {int(band): [list(map(float, point)) for point in table]
                             for band, table in self.period_slope.items()}
        self.pump_scale = {int(band): float(scale) for band, scale in self.pump_scale.items()}
        self.tau_band = {int(band): float(tau) for band, tau in self.tau_band.items()}
        if isinstance(self.early_threshold, dict):
            self.early_threshold = {int(band): value for band, value in self.early_threshold.items()}
        self.i_up = [list(map(float, point)) for point in self.i_up]
        self.i_dn = [list(map(float, point)) for point in self.i_dn]
        self.validate()

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a non-empty string")
        given = [name for name in FLAGS if getattr(self, name) is not None]
        if given and len(given) != len(FLAGS):
            missing = [name for name in FLAGS if name not in given]
            raise ValueError(f"monitor and detector figures come together, {missing} missing")
        scalar_flags = tuple(name for name in given if name != "early_threshold")
        for name in SCALARS + ("precharge_slew",) + scalar_flags:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        for name in POSITIVE + ("precharge_slew",) + (POSITIVE_FLAGS if given else ()):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.tau_bias < 0:
            raise ValueError(f"tau_bias must not be negative, not {self.tau_bias}")
        if not self.vbot < self.vtop:
            raise ValueError(f"vbot ({self.vbot}) must lie below vtop ({self.vtop})")
        if given:
            thresholds = self.early_threshold
            if not isinstance(thresholds, dict) or sorted(thresholds) != list(BANDS):
                raise ValueError(f"early_threshold must hold bands 0 to 3, not {thresholds!r}")
            for band, value in thresholds.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value) or not 0 < value < 1e-9:
                    raise ValueError(f"early_threshold of band {band} must lie between 0 and 1 ns, not {value!r}")
        if given and not self.vc_low_trip < self.vc_high_trip:
            raise ValueError("vc_low_trip must lie below vc_high_trip")
        for name in POSITIVE_FLAGS if given else ():
            if getattr(self, name) >= 1:
                raise ValueError(f"{name} must be a fraction of the period, not {getattr(self, name)}")
        bands = sorted(self.delay_table)
        if not bands or any(band not in BANDS for band in bands):
            raise ValueError(f"delay_table must hold bands of 0 to 3, has {bands}")
        if given and bands != list(BANDS):
            raise ValueError(f"delay_table must hold bands 0 to 3 beside the flags, has {bands}")
        for band, table in self.delay_table.items():
            check_table(f"delay_table band {band}", table, falling=True)
        if self.first_delay_table and sorted(self.first_delay_table) != bands:
            raise ValueError(f"first_delay_table must hold bands {bands}, has {sorted(self.first_delay_table)}")
        for band, table in self.first_delay_table.items():
            check_table(f"first_delay_table band {band}", table, falling=True)
        if self.interpolation not in INTERPOLATIONS:
            raise ValueError(f"interpolation must be one of {INTERPOLATIONS}, not {self.interpolation!r}")
        if self.period_slope and sorted(self.period_slope) != bands:
            raise ValueError(f"period_slope must hold bands {bands}, has {sorted(self.period_slope)}")
        for band, table in self.period_slope.items():
            check_table(f"period_slope band {band}", table, positive=False)
            if any(not -1 < point[1] < 1 for point in table):
                raise ValueError(f"period_slope band {band} must lie between -1 and 1")
        check_table("i_up", self.i_up)
        check_table("i_dn", self.i_dn)
        if sorted(self.pump_scale) != list(BANDS):
            raise ValueError(f"pump_scale must hold bands 0 to 3, has {sorted(self.pump_scale)}")
        for band, scale in self.pump_scale.items():
            if not math.isfinite(scale) or scale <= 0:
                raise ValueError(f"pump_scale of band {band} must be positive, not {scale}")
        for band, tau in self.tau_band.items():
            if band not in BANDS or not math.isfinite(tau) or tau < 0:
                raise ValueError(f"tau_band has a bad entry for band {band}: {tau}")

    # ------------------------------------------------------------------------
    # Look-ups
    # ------------------------------------------------------------------------

    @property
    def has_flags(self):
        return self.miss_fraction is not None

    def delay(self, vc, band, period=None):
        """Line delay at vc, and at period where the slope against it is known."""
        table = self.delay_table[band]
        base = self._curve(table, vc)
        if period is not None and self.period_slope:
            base += self._period_shift(vc, band, period, base)[0]
        return max(base, 0.5 * table[-1][1])

    def first_delay(self, vc, band):
        """Delay of the first edge into an empty line."""
        if not self.first_delay_table:
            return self.delay(vc, band)
        table = self.first_delay_table[band]
        return max(self._curve(table, vc), 0.5 * table[-1][1])

    def delay_slope(self, vc, band, period=None):
        """dD/dVc at vc and a fixed period (negative: the delay falls as Vc rises)."""
        table = self.delay_table[band]
        if self.interpolation == "reciprocal":
            slope = reciprocal_curve(table, vc)[1]
        else:
            index = segment(table, vc)
            (v0, d0), (v1, d1) = table[index], table[index + 1]
            slope = (d1 - d0) / (v1 - v0)
        if period is not None and self.period_slope:
            shift, free = self._period_shift(vc, band, period, self._curve(table, vc))
            if free:
                slope *= 1.0 - interpolate(self.period_slope[band], vc)
        return slope

    def _curve(self, table, vc):
        if self.interpolation == "reciprocal":
            return reciprocal_curve(table, vc)[0]
        return interpolate(table, vc, extrapolate=True)

    def _period_shift(self, vc, band, period, base):
        """Delay change from the lock delay base to period, and whether the
        period lies inside the reach where the slope holds."""
        reach = PERIOD_REACH * base
        offset = min(max(period - base, -reach), reach)
        return interpolate(self.period_slope[band], vc) * offset, abs(period - base) <= reach

    def tau(self, band):
        return self.tau_band.get(band, self.tau_bias)

    def current_up(self, vc, band):
        return interpolate(self.i_up, vc) * self.pump_scale[band]

    def current_dn(self, vc, band):
        return interpolate(self.i_dn, vc) * self.pump_scale[band]

    def vc_for_delay(self, delay, band):
        """Vc at which the band's lock delay equals delay, or None outside its table."""
        table = self.delay_table[band]
        for (v0, d0), (v1, d1) in zip(table, table[1:]):
            if min(d0, d1) <= delay <= max(d0, d1):
                if self.interpolation != "reciprocal":
                    return v0 + (delay - d0) * (v1 - v0) / (d1 - d0)
                low, high = v0, v1
                for _ in range(60):
                    middle = 0.5 * (low + high)
                    if reciprocal_curve(table, middle)[0] > delay:
                        low = middle
                    else:
                        high = middle
                return 0.5 * (low + high)
        return None

    # ------------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}: not a JSON file ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: expected an object of figures")
        known = {name for name in cls.__dataclass_fields__}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"{path}: unknown figures {sorted(unknown)}")
        required = {name for name, item in cls.__dataclass_fields__.items()
                    if item.default is MISSING and item.default_factory is MISSING}
        missing = required - set(data)
        if missing:
            raise ValueError(f"{path}: missing figures {sorted(missing)}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None

    def save(self, path):
        data = asdict(self)
        data["delay_table"] = {str(band): table for band, table in self.delay_table.items()}
        data["pump_scale"] = {str(band): scale for band, scale in self.pump_scale.items()}
        data["tau_band"] = {str(band): tau for band, tau in self.tau_band.items()}
        data["first_delay_table"] = {str(band): table for band, table in self.first_delay_table.items()}
        data["period_slope"] = {str(band): table for band, table in self.period_slope.items()}
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)
            handle.write("\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def check_table(name, table, falling=False, positive=True):
    if not isinstance(table, list) or len(table) < 2:
        raise ValueError(f"{name} needs at least two points")
    for point in table:
        if len(point) != 2 or not all(math.isfinite(value) for value in point):
            raise ValueError(f"{name} has a bad point {point}")
        if positive and point[1] <= 0:
            raise ValueError(f"{name} has a value that is not positive at {point[0]} V")
    voltages = [point[0] for point in table]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ValueError(f"{name} must be sorted by rising Vc")
    if falling:
        values = [point[1] for point in table]
        if any(later >= earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"{name} must fall as Vc rises")


def segment(table, x):
    for index in range(len(table) - 2):
        if x < table[index + 1][0]:
            return index
    return len(table) - 2


def interpolate(table, x, extrapolate=False):
    if not extrapolate:
        if x <= table[0][0]:
            return table[0][1]
        if x >= table[-1][0]:
            return table[-1][1]
    index = segment(table, x)
    (x0, y0), (x1, y1) = table[index], table[index + 1]
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def reciprocal_curve(table, x):
    """Delay and dD/dx at x from points {x delay}: a monotone cubic through
    1/delay inside the table, straight lines in delay beyond its ends."""
    xs = [point[0] for point in table]
    gs = [1.0 / point[1] for point in table]
    count = len(xs)
    widths = [xs[i + 1] - xs[i] for i in range(count - 1)]
    secants = [(gs[i + 1] - gs[i]) / widths[i] for i in range(count - 1)]
    slopes = node_slopes(widths, secants)
    if x <= xs[0] or x >= xs[-1]:
        end = 0 if x <= xs[0] else count - 1
        delay = table[end][1]
        slope = -delay * delay * slopes[end]
        return delay + slope * (x - xs[end]), slope
    index = segment(table, x)
    width = widths[index]
    t = (x - xs[index]) / width
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t * t * (3 - 2 * t)
    h11 = t * t * (t - 1)
    g = h00 * gs[index] + h10 * width * slopes[index] + h01 * gs[index + 1] + h11 * width * slopes[index + 1]
    d00 = 6 * t * t - 6 * t
    d10 = 3 * t * t - 4 * t + 1
    d01 = -d00
    d11 = 3 * t * t - 2 * t
    dg = (d00 * gs[index] + d01 * gs[index + 1]) / width + d10 * slopes[index] + d11 * slopes[index + 1]
    return 1.0 / g, -dg / (g * g)


def node_slopes(widths, secants):
    """Slopes at the points of a monotone cubic: the parabola through each
    point and its neighbours, limited so the curve keeps its direction."""
    count = len(secants) + 1
    if count == 2:
        return [secants[0], secants[0]]
    slopes = [0.0] * count
    for i in range(1, count - 1):
        left, right = secants[i - 1], secants[i]
        if left * right <= 0:
            continue
        slope = (widths[i] * left + widths[i - 1] * right) / (widths[i - 1] + widths[i])
        slopes[i] = math.copysign(min(abs(slope), 3 * abs(left), 3 * abs(right)), slope)
    for end, first, second, near, far in ((0, 0, 1, widths[0], widths[1]),
                                          (count - 1, -1, -2, widths[-1], widths[-2])):
        secant, other = secants[first], secants[second]
        slope = ((2 * near + far) * secant - near * other) / (near + far)
        if slope * secant <= 0:
            slope = 0.0
        elif abs(slope) > 3 * abs(secant):
            slope = 3 * secant
        slopes[end] = slope
    return slopes
