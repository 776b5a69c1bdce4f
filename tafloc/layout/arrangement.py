# ----------------------------------------------------------------------------
# arrangement.py   unit order and rows of the current mirror
# ----------------------------------------------------------------------------
# Standard library only, so that the netlist writer places the end dummies
# on the same nets as the KLayout generator does.

from .. import kit


def pattern(units_in, units_out):
    """Mirror-symmetric order of units, input device A and output device B.

    A device with an odd number of units puts one of them in the centre,
    so at most one of the two counts may be odd.
    """
    if units_in % 2 and units_out % 2:
        raise kit.SizeError(
            f"{units_in} input and {units_out} output units have no symmetric order: make one count even"
        )
    counts = {"A": units_in // 2, "B": units_out // 2}
    placed = {"A": 0, "B": 0}
    half = []
    for _ in range(counts["A"] + counts["B"]):
        device = min(
            (key for key in counts if placed[key] < counts[key]),
            key=lambda key: ((placed[key] + 0.5) / counts[key], key),
        )
        placed[device] += 1
        half.append(device)
    centre = ["A"] if units_in % 2 else ["B"] if units_out % 2 else []
    return half + centre + half[::-1]


def rows(order, count):
    """Split a symmetric order into rows about the centre of the array.

    With two rows the upper row takes the first half and the lower row the
    second, so that every device has its centroid in the middle of the
    array in both directions.
    """
    if count == 1:
        return [list(order)]
    if count != 2:
        raise kit.SizeError(f"rows must be 1 or 2, not {count}")
    if len(order) % 2:
        raise kit.SizeError(f"{len(order)} units do not split into two equal rows: make both unit counts even")
    middle = len(order) // 2
    return [list(order[:middle]), list(order[middle:])]


# ----------------------------------------------------------------------------
# Self-cascoded units
# ----------------------------------------------------------------------------
# A cascoded unit is one mirror finger and two cascode fingers. Facing
# units alternate, so that neighbours share either their rail strip or the
# node X between mirror and cascode, which only units of one device can.
def cascode_strips(row):
    """Nets of the diffusion strips of one row of cascoded units, end to end."""
    strips = []
    for index, device in enumerate(row):
        inner = f"X{device}"
        drain = "IN" if device == "A" else "OUT"
        unit = [inner, drain, inner, "RAIL"]
        if index % 2:
            unit = unit[::-1]
        if strips:
            if strips[-1] != unit[0]:
                raise kit.SizeError(
                    f"units {row[index - 1]} and {device} of row {''.join(row)} would share a strip: "
                    "a cascoded mirror needs an order in which every second pair is one device"
                )
            unit = unit[1:]
        strips += unit
    return strips


def cascode_ends(order, count):
    """Nets at the two ends of every row, where the end dummies sit."""
    ends = []
    for row in rows(order, count):
        strips = cascode_strips(row)
        ends += [strips[0], strips[-1]]
    return ends


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------
PAIR_PATTERNS = ("common_centroid", "interdigitated")


def pair_units(fingers, kind, dummies):
    """Order of the units of a pair of FINGERS per device, with its dummy count checked."""
    if int(fingers) != fingers or fingers < 2 or fingers % 2:
        raise kit.SizeError(f"fingers per device must be even, two per unit, not {fingers}")
    if int(dummies) != dummies or dummies < 0:
        raise kit.SizeError(f"dummies per side must be a whole number, not {dummies}")
    return pair_order(int(fingers) // 2, kind)


def pair_order(units, kind):
    """Order of the two-finger units of devices A and B along the row."""
    if kind not in PAIR_PATTERNS:
        raise kit.SizeError(f"unknown pair pattern '{kind}': use {' or '.join(PAIR_PATTERNS)}")
    if int(units) != units or units < 1:
        raise kit.SizeError(f"units per device must be a whole number of at least 1, not {units}")
    if kind == "interdigitated":
        return ["A", "B"] * int(units)
    if units % 2:
        raise kit.SizeError(
            f"an odd number of units per device ({int(units)}) has no common centroid in one row: "
            "use a multiple of four fingers or the interdigitated pattern"
        )
    return pattern(int(units), int(units))


def pair_strips(order):
    """Nets of the diffusion strips, with the shared source TAIL at both ends of every unit."""
    strips = ["TAIL"]
    for device in order:
        strips += [f"D{device}", "TAIL"]
    return strips


# ----------------------------------------------------------------------------
# Resistor pair
# ----------------------------------------------------------------------------
# A unit is two adjacent segments of one resistor joined at one end. Resistor
# A runs through its units from left to right and B from right to left, so
# that the output ends, and the wells under them, lie at opposite sides.
RESISTOR_PATTERNS = PAIR_PATTERNS + ("grouped",)


def resistor_units(segments, kind, dummies):
    """Order of the two-segment units of resistors A and B, with the dummy count checked."""
    if kind not in RESISTOR_PATTERNS:
        raise kit.SizeError(f"unknown pair pattern '{kind}': use {', '.join(RESISTOR_PATTERNS)}")
    if int(segments) != segments or segments < 2 or segments % 2:
        raise kit.SizeError(f"segments per resistor must be even, two per unit, not {segments}")
    if int(dummies) != dummies or dummies < 0:
        raise kit.SizeError(f"dummy segments per side must be a whole number, not {dummies}")
    units = int(segments) // 2
    if kind != "grouped":
        return pair_order(units, kind)

    # AABB by unit, units - 1 faces between A and B
    if units % 2:
        raise kit.SizeError(
            f"an odd number of units per resistor ({units}) does not fall into groups of two: "
            "use a multiple of four segments or another pattern"
        )
    return ["A", "A", "B", "B"] * (units // 2)


def well_units(units, fraction):
    """Units of one resistor over its well: the output-end fraction, to the nearest unit."""
    if not 0.0 <= fraction <= 1.0:
        raise kit.SizeError(f"well fraction must lie from 0 to 1, not {fraction}")
    return int(fraction * units + 0.5)


def resistor_chains(order, fraction):
    """For A and B, the unit positions in the order of the current and whether each is over the well."""
    chains = {}
    for device, step in (("A", 1), ("B", -1)):
        positions = [index for index, unit in enumerate(order) if unit == device][::step]
        wells = well_units(len(positions), fraction)
        chains[device] = [(position, number >= len(positions) - wells) for number, position in enumerate(positions)]
    return chains


def resistor_segments(segments, kind, dummies, fraction):
    """Segments of A and B in the order of the current, as (from, to, bulk) nets."""
    order = resistor_units(segments, kind, dummies)
    found = {}
    for device, chain in resistor_chains(order, fraction).items():
        nets = [f"I{device}"] + [f"{device}{number}" for number in range(1, 2 * len(chain))] + [f"O{device}"]
        bulks = [f"W{device}" if well else "VSS" for _, well in chain for _ in range(2)]
        found[device] = [(nets[index], nets[index + 1], bulk) for index, bulk in enumerate(bulks)]
    return found


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
CAPACITOR_DUMMIES = ("strip", "unit", "none")


def capacitor_dummies(kind):
    if kind not in CAPACITOR_DUMMIES:
        raise kit.SizeError(f"unknown dummy kind '{kind}': use {', '.join(CAPACITOR_DUMMIES)}")
    return kind


def capacitor_units(units, kind):
    """Order of the plates of capacitors A and B along the row."""
    if kind not in PAIR_PATTERNS:
        raise kit.SizeError(f"unknown capacitor pattern '{kind}': use {' or '.join(PAIR_PATTERNS)}")
    if int(units) != units or units < 1:
        raise kit.SizeError(f"units per capacitor must be a whole number of at least 1, not {units}")
    if kind == "common_centroid" and units % 2:
        raise kit.SizeError(f"an odd number of units per capacitor ({int(units)}) has no common centroid in one row: use an even count")
    return pair_order(int(units), kind)


# A guarded array puts a strip between every two plates, one of each
# capacitor where plates of A and B meet and one of the device where two of
# its own plates meet, each tied like the dummies to its capacitor's bottom
# plate. Every plate then faces a strip of its own net on both sides.
def separators(order):
    """Row items from left to right: (part or None, device, plate or strip)."""
    items = []
    for index, device in enumerate(order):
        if index:
            previous = order[index - 1]
            items.append((f"separator_{index}_{previous.lower()}", previous, "strip"))
            if previous != device:
                items.append((f"separator_{index}_{device.lower()}", device, "strip"))
        items.append((None, device, "plate"))
    return items


def guarded_parts(units, pattern, dummies):
    """Named parts of a guarded array besides its guard ring."""
    order = capacitor_units(units, pattern)
    ends = ["dummy_left", "dummy_right"] if capacitor_dummies(dummies) != "none" else []
    return ends + [part for part, _, _ in separators(order) if part]


# ----------------------------------------------------------------------------
# Inverter chains
# ----------------------------------------------------------------------------
MOST_STAGES = 6


def chain_stages(nmos, pmos, stages, kit_name=kit.KIT):
    """Strengths of a tapered inverter chain, first stage to last, each checked."""
    if not isinstance(stages, (list, tuple)) or not 1 <= len(stages) <= MOST_STAGES:
        raise kit.SizeError(f"stages must list 1 to {MOST_STAGES} inverter strengths, not {stages!r}")
    for number, strength in enumerate(stages, start=1):
        try:
            kit.check_logic(nmos, pmos, strength, kit_name)
        except kit.SizeError as error:
            raise kit.SizeError(f"stage {number}: {error}") from None
    return [int(strength) for strength in stages]


def chain_nets(source, drain, count):
    """Input net of every stage and the output of the last: SOURCE, DRAIN1 and on to DRAIN."""
    return [source, *(f"{drain}{number}" for number in range(1, count)), drain]


def chain_load(load, kit_name=kit.KIT):
    """Plate sides of the load cap_cmim, or None for no load."""
    if load is None:
        return None
    if not isinstance(load, dict) or sorted(load) != ["l", "w"]:
        raise kit.SizeError(f"load must be None or the plate sides {{'w': um, 'l': um}}, not {load!r}")
    kit.check_capacitor(load["w"], load["l"], kit_name)
    return dict(load)
