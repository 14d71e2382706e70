from dataclasses import dataclass

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
REGIONS = ("weak", "triode", "strong")

# longest binned segment and narrowest lvt finger, in um
MAX_SEGMENT_LENGTH = 20.2
MIN_LVT_WIDTH = 0.42

# devices as drawn in virna_bias and virna_source, one row a finger
# width and length per segment in um, vsb and vds in V (vds "gate" for a diode), current per finger in nA
COLUMNS = ("name", "flavour", "width", "length", "segments", "vsb", "vds", "current", "region", "role")
TABLE = [
    ("M1", "nfet_01v8_lvt", 5.0, 10.0, 1, 0.00, "gate", 3.6, "weak", "bias pair diode, K1 of 2 fingers"),
    ("M2", "nfet_01v8_lvt", 5.0, 10.0, 1, 0.038, 0.27, 0.9, "weak", "bias pair, K2 of 8 fingers, source on M3"),
    ("M3", "nfet_01v8", 1.0, 20.0, 5, 0.00, 0.038, 7.2, "triode", "MOS resistor, gate vb"),
    ("M4", "nfet_01v8", 1.0, 20.0, 10, 0.00, "gate", 7.2, "strong", "diode setting vb"),
    ("M5", "nfet_01v8_lvt", 1.0, 4.0, 1, 0.25, 0.085, 5.3, "weak", "output device of 3 fingers, gate vb, source vp"),
    ("M6", "nfet_01v8_lvt", 1.0, 1.0, 1, 0.25, "gate", 0.165, "weak", "diode of 96 fingers on vp, carries I"),
    ("M7", "nfet_01v8", 1.0, 6.0, 1, 0.00, 0.25, 15.8, "weak", "2 fingers setting vp, carry 2I"),
    ("MP", "pfet_01v8", 2.0, 20.0, 4, 0.00, "gate", 7.2, "strong", "bias mirror MP1, MP2, MP4"),
    ("MP5", "pfet_01v8", 8.0, 20.0, 1, 0.00, "gate", 15.8, "strong", "source mirror MP5, MP6"),
]


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    width: float
    length: float
    segments: int
    vsb: float
    vds: object
    current: float
    region: str
    role: str

    @property
    def diode(self):
        return self.vds == "gate"

    @property
    def total_length(self):
        return self.length * self.segments

    @property
    def current_amps(self):
        return self.current * 1e-9


def check(device):
    if device.flavour not in FLAVOURS:
        raise ValueError(f"{device.name}: unknown flavour {device.flavour!r}")
    if device.region not in REGIONS:
        raise ValueError(f"{device.name}: unknown region {device.region!r}")
    if not 0 < device.length <= MAX_SEGMENT_LENGTH:
        raise ValueError(f"{device.name}: segment length {device.length} um is outside the binned models (at most {MAX_SEGMENT_LENGTH} um)")
    if device.flavour == "nfet_01v8_lvt" and device.width < MIN_LVT_WIDTH:
        raise ValueError(f"{device.name}: nfet_01v8_lvt needs W of at least {MIN_LVT_WIDTH} um")
    if device.width <= 0 or device.current <= 0:
        raise ValueError(f"{device.name}: width and current must be positive")
    if not isinstance(device.segments, int) or device.segments < 1:
        raise ValueError(f"{device.name}: segments must be a whole number of at least 1")
    if device.vds != "gate" and not (isinstance(device.vds, (int, float)) and device.vds > 0):
        raise ValueError(f"{device.name}: vds must be a positive voltage or 'gate'")
    if device.vsb < 0:
        raise ValueError(f"{device.name}: vsb must not be negative")
    return device


def devices(table=None):
    rows = TABLE if table is None else table
    for row in rows:
        if len(row) != len(COLUMNS):
            raise ValueError(f"device row {row!r} has {len(row)} fields, expected {len(COLUMNS)}")
    result = [check(Device(**dict(zip(COLUMNS, row)))) for row in rows]
    names = [device.name for device in result]
    if len(set(names)) != len(names):
        raise ValueError("device names must be unique")
    return result


def by_name(device_list):
    return {device.name: device for device in device_list}
