"""Pin waveforms, initial states and pattern words of the macro benches."""

from dataclasses import dataclass

PERIOD_NS = 1000.0
CLOCK_RISE_NS = 300.0
CLOCK_FALL_NS = 800.0
EDGE_NS = 5.0
SETUP_NS = 50.0
HOLD_NS = 200.0
SOURCE_OHMS = 1000
Q_LOAD_FF = 20
# routed wire of an input pin
PIN_WIRE_FF = 20
# wiring capacitance of one array line, extracted from the drawn array (fF)
ARRAY_LINE_FF = {"wwl": 28.5, "rwl": 27.0, "rwlb": 23.4, "wbl": 18.2, "wblb": 17.5, "rbl": 13.9}

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
TRIM_BITS = 3


@dataclass
class Cycle:
    write: bool
    address: int
    data: int = 0
    # the address reaches its pins at the setup limit instead of at the previous hold limit
    late_address: bool = False
    # en falls at the hold limit after this cycle and returns at the setup limit of the next
    drop_enable: bool = False


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def clock_rise_ns(index):
    return index * PERIOD_NS + CLOCK_RISE_NS


def clock_fall_ns(index):
    return index * PERIOD_NS + CLOCK_FALL_NS


def change_ns(index):
    """The hold limit of cycle index - 1, where the inputs of cycle index change."""
    return index * PERIOD_NS


def pwl(levels, vdd):
    """levels: (time of the 50% point in ns, 0 or 1), the first at time 0 giving the start level."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level == points[-1][1]:
            continue
        start = time - EDGE_NS / 2
        if start <= points[-1][0]:
            raise ValueError(f"edges overlap at {time} ns")
        points += [(start, points[-1][1]), (time + EDGE_NS / 2, level)]
    return "pwl(" + " ".join(f"{time:g}n {level * vdd:g}" for time, level in points) + ")"


def pin_levels(cycles, awake=True):
    """Per pin, the 50% points of its edges over the run.

    A run that starts asleep raises EN at the setup limit of its first cycle. EN stays low after
    a cycle that drops it when no cycle follows.
    """
    pins = {"clk": [(0.0, 0)], "en": [(0.0, int(awake))], "we": [], "trim": []}
    if not awake:
        pins["en"].append((clock_rise_ns(0) - SETUP_NS, 1))
    pins.update({f"a{bit}": [] for bit in range(ADDRESS_BITS)})
    pins.update({f"d{bit}": [] for bit in range(BITS)})
    for index, cycle in enumerate(cycles):
        at = change_ns(index)
        address_at = clock_rise_ns(index) - SETUP_NS if cycle.late_address and index else at
        pins["we"].append((at, int(cycle.write)))
        for bit in range(ADDRESS_BITS):
            pins[f"a{bit}"].append((address_at, (cycle.address >> bit) & 1))
        for bit in range(BITS):
            pins[f"d{bit}"].append((at, (cycle.data >> bit) & 1))
        pins["clk"] += [(clock_rise_ns(index), 1), (clock_fall_ns(index), 0)]
        if cycle.drop_enable:
            pins["en"].append((change_ns(index + 1), 0))
            if index + 1 < len(cycles):
                pins["en"].append((clock_rise_ns(index + 1) - SETUP_NS, 1))
    for name, levels in pins.items():
        if levels and levels[0][0] > 0:
            levels.insert(0, (0.0, levels[0][1]))
    del pins["trim"]
    return pins


def pin_wire(name):
    """The source resistance and the routed wire between a pin's driver and the pin.

    A pin whose only capacitance is gate capacitance behind 1 kOhm has a time constant of about
    a picosecond, which stopped the solver with a timestep too small.
    """
    return [f"r{name} {name}_drive {name} {SOURCE_OHMS}", f"cw_{name} {name} 0 {PIN_WIRE_FF}f"]


def pin_sources(cycles, vdd, trim_code, awake=True, outputs=range(BITS)):
    """Voltage sources behind 1 kOhm for every input pin, and the loads of the Q pins given."""
    pins = pin_levels(cycles, awake)
    lines = []
    for name, levels in pins.items():
        lines.append(f"v{name} {name}_drive 0 {pwl(levels, vdd)}")
        lines += pin_wire(name)
    for bit in range(TRIM_BITS):
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {vdd * ((trim_code >> bit) & 1):g}")
        lines += pin_wire(f"trim{bit}")
    for bit in outputs:
        lines.append(f"cq{bit} q{bit} 0 {Q_LOAD_FF}f")
    return "\n".join(lines)


def macro_instance():
    pins = ["clk", "en", "we"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
    pins += [f"d{bit}" for bit in range(BITS)] + [f"trim{bit}" for bit in range(TRIM_BITS)]
    pins += [f"q{bit}" for bit in range(BITS)] + ["vdd", "vddh", "0"]
    return "xmacro " + " ".join(pins) + " wk_macro"


def cell_state(prefix, value, vdd, separator="."):
    """Initial conditions on every node of one bitcell holding value.

    The floating stack nodes start from the levels that a held cell settles to at the typical
    corner, as fractions of the supply. vdd is a number, or a deck expression such as "{vdd}".
    """
    high, low = ("q", "qb") if value else ("qb", "q")
    if isinstance(vdd, str):
        supply = vdd.strip("{}")
        level, scaled = vdd, (lambda share: f"{{{supply}*{share}}}")
    else:
        level, scaled = f"{vdd:g}", (lambda share: f"{vdd * share:.4g}")
    # the header node follows the high side and the footer node the low side
    nodes = {high: level, low: "0", f"h{high}": level, f"f{low}": "0",
             f"f{high}": scaled(0.35), f"h{low}": scaled(0.47), "x": "0"}
    return ".ic " + " ".join(f"v({prefix}{separator}{node})={volts}" for node, volts in nodes.items())


def cell_levels(prefix, levels):
    """Initial conditions on every node of one bitcell, from node name to volts."""
    return ".ic " + " ".join(f"v({prefix}.{node})={volts:.6g}" for node, volts in levels.items())


def array_state(words, vdd, separator=".", prefix="xmacro.xarray"):
    lines = []
    for row, word in enumerate(words):
        for column in range(BITS):
            lines.append(cell_state(f"{prefix}.xc{row}_{column}", (word >> column) & 1, vdd, separator))
    return "\n".join(lines)
