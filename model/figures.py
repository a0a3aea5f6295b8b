# ============================================================================
# figures.py  -  measured block figures of one corner
# ============================================================================

import json
import math
from dataclasses import MISSING, asdict, dataclass, field

BANDS = (0, 1, 2, 3)

SCALARS = (
    "vtop", "vbot", "vc_high_trip", "vc_low_trip", "t_rst", "i_leak_hold", "i_leak_track",
    "c_filter", "tau_bias", "window_fraction", "early_fraction", "miss_fraction",
)
POSITIVE = ("vtop", "vbot", "t_rst", "c_filter", "window_fraction", "early_fraction", "miss_fraction")


@dataclass
class BlockFigures:
    """One corner's block figures, read by the phase model.

    Delays are buffered S0 to buffered S8 in seconds, currents in amperes and
    positive, leakage is the net current into Vc (positive raises Vc). The
    detector and monitor fractions are thresholds divided by the period at
    which they were measured. pump_scale is the pump current of each band
    over that of the band in which i_up and i_dn were measured, and
    precharge_slew is the rate at which precharge moves Vc towards vtop.
    tau_band holds the bias pole of each band where it was measured apart,
    and tau_bias, the largest of them, stands in for a band without one.
    first_delay_table, where given, is the delay of the first edge through a
    line that was empty, which is the edge that a band test reads.
    """

    corner: str
    vtop: float
    vbot: float
    vc_high_trip: float
    vc_low_trip: float
    delay_table: dict
    i_up: list
    i_dn: list
    t_rst: float
    i_leak_hold: float
    i_leak_track: float
    c_filter: float
    tau_bias: float
    window_fraction: float
    early_fraction: float
    miss_fraction: float
    pump_scale: dict = field(default_factory=lambda: {band: 1.0 for band in BANDS})
    precharge_slew: float = 1e8
    tau_band: dict = field(default_factory=dict)
    first_delay_table: dict = field(default_factory=dict)
    generator: str = ""
    source: str = ""

    def __post_init__(self):
        self.delay_table = {int(band): [list(map(float, point)) for point in table]
                            for band, table in self.delay_table.items()}
        self.first_delay_table = {int(band): [list(map(float, point)) for point in table]
                                  for band, table in self.first_delay_table.items()}
        self.pump_scale = {int(band): float(scale) for band, scale in self.pump_scale.items()}
        self.tau_band = {int(band): float(tau) for band, tau in self.tau_band.items()}
        self.i_up = [list(map(float, point)) for point in self.i_up]
        self.i_dn = [list(map(float, point)) for point in self.i_dn]
        self.validate()

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a non-empty string")
        for name in SCALARS + ("precharge_slew",):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        for name in POSITIVE + ("precharge_slew",):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.tau_bias < 0:
            raise ValueError(f"tau_bias must not be negative, not {self.tau_bias}")
        if not self.vbot < self.vtop:
            raise ValueError(f"vbot ({self.vbot}) must lie below vtop ({self.vtop})")
        if not self.vc_low_trip < self.vc_high_trip:
            raise ValueError("vc_low_trip must lie below vc_high_trip")
        for name in ("window_fraction", "early_fraction", "miss_fraction"):
            if getattr(self, name) >= 1:
                raise ValueError(f"{name} must be a fraction of the period, not {getattr(self, name)}")
        if sorted(self.delay_table) != list(BANDS):
            raise ValueError(f"delay_table must hold bands 0 to 3, has {sorted(self.delay_table)}")
        for band, table in self.delay_table.items():
            check_table(f"delay_table band {band}", table, falling=True)
        if self.first_delay_table and sorted(self.first_delay_table) != list(BANDS):
            raise ValueError(f"first_delay_table must hold bands 0 to 3, has {sorted(self.first_delay_table)}")
        for band, table in self.first_delay_table.items():
            check_table(f"first_delay_table band {band}", table, falling=True)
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

    def delay(self, vc, band):
        """Line delay at vc, linear between points and beyond the ends."""
        shortest = self.delay_table[band][-1][1]
        return max(interpolate(self.delay_table[band], vc, extrapolate=True), 0.5 * shortest)

    def first_delay(self, vc, band):
        """Delay of the first edge into an empty line."""
        if not self.first_delay_table:
            return self.delay(vc, band)
        shortest = self.first_delay_table[band][-1][1]
        return max(interpolate(self.first_delay_table[band], vc, extrapolate=True), 0.5 * shortest)

    def delay_slope(self, vc, band):
        """dD/dVc at vc (negative: the delay falls as Vc rises)."""
        table = self.delay_table[band]
        index = segment(table, vc)
        (v0, d0), (v1, d1) = table[index], table[index + 1]
        return (d1 - d0) / (v1 - v0)

    def tau(self, band):
        return self.tau_band.get(band, self.tau_bias)

    def current_up(self, vc, band):
        return interpolate(self.i_up, vc) * self.pump_scale[band]

    def current_dn(self, vc, band):
        return interpolate(self.i_dn, vc) * self.pump_scale[band]

    def vc_for_delay(self, delay, band):
        """Vc at which the band's delay equals delay, or None outside its table."""
        table = self.delay_table[band]
        for (v0, d0), (v1, d1) in zip(table, table[1:]):
            if min(d0, d1) <= delay <= max(d0, d1):
                return v0 + (delay - d0) * (v1 - v0) / (d1 - d0)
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
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)
            handle.write("\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def check_table(name, table, falling=False):
    if not isinstance(table, list) or len(table) < 2:
        raise ValueError(f"{name} needs at least two points")
    for point in table:
        if len(point) != 2 or not all(math.isfinite(value) for value in point):
            raise ValueError(f"{name} has a bad point {point}")
        if point[1] <= 0:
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
