import argparse
import re
import sys
from pathlib import Path

COMMAND = "python3 -m bleu_quartz.merge_fingers"

# The kit's MOS subcircuits (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib) hand w, ng and a
# non-zero as, ad, ps and pd to the PSP model unchanged, as totals over all fingers. They
# work the junctions out from w and ng only when as is zero, and then ignore the other three.
# A merged instance therefore carries sums, and a finger with as = 0 adds the junctions that
# the subcircuit would have worked out for it.
# The PSP cards divide the outer fringe capacitance by ng (cfrw = '2e-16 / ng' for the low-voltage
# NMOS), so a merged instance loses most of the 0.2 fF/um of gate fringe on each side that its
# fingers carried one by one. Its junctions and currents are those of the fingers.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION_Z1 = 0.34e-6
JUNCTION_Z2 = 0.38e-6
JUNCTION_WMIN = 0.15e-6
ZERO_AREA = 1e-50

# other kit devices, kept as written, by their number of terminals
OTHER_MODELS = {
    "rppd": (3,),
    "rsil": (3,),
    "rhigh": (3,),
    "cap_cmim": (2,),
    "cap_rfcmim": (3,),
    "npn13g2": (4, 5),
    "npn13g2l": (4, 5),
    "npn13g2v": (4, 5),
}

SUMMED = ("as", "ad", "ps", "pd")
KNOWN_MOS_PARAMETERS = {"w", "l", "ng", "m", *SUMMED}
PASSED_MOS_PARAMETERS = {"pre_layout"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z0-9_.:/\[\]<>#!|-]+")


class MergeError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def whole_number(text, what):
    value = spice_number(text)
    if value < 1 or value != int(value):
        raise MergeError(f"{what}={text} is not a whole number of at least 1")
    return int(value)


def logical_lines(text):
    """Physical lines grouped into statements, each a list of lines with their endings."""
    statements = []
    for line in text.splitlines(keepends=True):
        if line.startswith("+"):
            previous = statements[-1] if statements else None
            if previous is None or not previous[0].strip() or previous[0].lstrip().startswith("*"):
                raise MergeError(f"continuation line with nothing to continue: {line.rstrip()}")
            previous.append(line)
        else:
            statements.append([line])
    return statements


def joined(statement):
    parts = [statement[0]] + [line[1:] for line in statement[1:]]
    return " ".join(part.strip() for part in parts)


def split_instance(text):
    """Name, nodes, model and an ordered list of (key, value text) of an X line."""
    if any(mark in text for mark in (";", "$", "'", "{", "}", "(", ")")):
        raise MergeError(f"comment or expression in an instance line: {text}")
    tokens = text.split()
    positional = []
    parameters = []
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise MergeError(f"parameter '{token}' is not key=value: {text}")
            parameters.append((key.lower(), value))
        elif parameters:
            raise MergeError(f"'{token}' after the parameters: {text}")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise MergeError(f"instance line with fewer than two nodes: {text}")
    for token in positional:
        if not NAME.fullmatch(token):
            raise MergeError(f"'{token}' is not a node or model name: {text}")
    keys = [key for key, _ in parameters]
    if len(set(keys)) != len(keys):
        raise MergeError(f"parameter given twice: {text}")
    return positional[0], positional[1:-1], positional[-1], parameters


def model_junctions(width, fingers):
    """as, ad, ps, pd that the kit's subcircuit works out for one instance given as = 0."""
    finger = max(width / fingers, JUNCTION_WMIN)
    if fingers % 2:
        area = finger * (JUNCTION_Z1 + (fingers - 1) / 2 * JUNCTION_Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + JUNCTION_Z1 + (fingers - 1) / 2 * JUNCTION_Z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {
        "as": finger * (2 * JUNCTION_Z1 + max(0, (fingers - 2) / 2) * JUNCTION_Z2),
        "ad": finger * JUNCTION_Z2 / 2 * fingers,
        "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * JUNCTION_Z1 + max(fingers - 2, 0) / 2 * JUNCTION_Z2),
        "pd": (finger + JUNCTION_Z2) * fingers,
    }


class Finger:
    def __init__(self, text):
        self.text = text
        self.name, nodes, self.model_text, parameters = split_instance(text)
        self.model = self.model_text.lower()
        if len(nodes) != 4:
            raise MergeError(f"{self.name}: a MOS instance has four nodes, not {len(nodes)}: {text}")
        self.drain, self.gate, self.source, self.bulk = nodes
        values = dict(parameters)
        unknown = set(values) - KNOWN_MOS_PARAMETERS - PASSED_MOS_PARAMETERS
        if unknown:
            raise MergeError(f"{self.name}: parameter {', '.join(sorted(unknown))} is not understood: {text}")
        for key in ("w", "l", *SUMMED):
            if key not in values:
                raise MergeError(f"{self.name}: no {key}: {text}")
        self.length_text = values["l"]
        self.length = spice_number(values["l"])
        copies = whole_number(values.get("m", "1"), "m")
        fingers = whole_number(values.get("ng", "1"), "ng")
        width = spice_number(values["w"])
        if width <= 0 or self.length <= 0:
            raise MergeError(f"{self.name}: w and l must be positive: {text}")
        junctions = {key: spice_number(values[key]) for key in SUMMED}
        if any(value < 0 for value in junctions.values()):
            raise MergeError(f"{self.name}: negative junction area or perimeter: {text}")
        if junctions["as"] <= ZERO_AREA:
            junctions = model_junctions(width, fingers)
        self.finger_width = width / fingers
        self.instance_fingers = fingers
        self.copies = copies
        self.width = width * copies
        self.fingers = fingers * copies
        self.junctions = {key: value * copies for key, value in junctions.items()}
        self.passed = tuple((key, value) for key, value in parameters if key in PASSED_MOS_PARAMETERS)

    def group(self, copies=False):
        # fingers of another width stay apart, since the model sizes each finger as w/ng
        return (
            self.model,
            self.gate,
            self.bulk,
            tuple(sorted((self.drain, self.source))),
            round(self.length * 1e12),
            round(self.finger_width * 1e12),
            self.passed,
            self.instance_fingers if copies else None,
        )


def scaled(value, scale, suffix):
    if value == 0:
        return "0"
    return f"{value / scale:.12g}{suffix}"


def merged_line(group, copies=False):
    """One instance for the group: ng fingers, or with copies m instances like the first."""
    first = group[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in group:
        swapped = finger.drain != first.drain
        for key, value in finger.junctions.items():
            if swapped:
                key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            totals[key] += value
    if copies:
        count = sum(finger.copies for finger in group)
        totals = {key: value / count for key, value in totals.items()}
        size = [
            f"w={scaled(first.finger_width * first.instance_fingers, 1e-6, 'u')}",
            f"l={first.length_text}",
            f"ng={first.instance_fingers}",
            f"m={count}",
        ]
    else:
        size = [
            f"w={scaled(sum(finger.width for finger in group), 1e-6, 'u')}",
            f"l={first.length_text}",
            f"ng={sum(finger.fingers for finger in group)}",
        ]
    fields = [
        first.name,
        first.drain,
        first.gate,
        first.source,
        first.bulk,
        first.model_text,
        *size,
        f"as={scaled(totals['as'], 1e-12, 'p')}",
        f"ad={scaled(totals['ad'], 1e-12, 'p')}",
        f"ps={scaled(totals['ps'], 1e-6, 'u')}",
        f"pd={scaled(totals['pd'], 1e-6, 'u')}",
    ]
    fields += [f"{key}={value}" for key, value in first.passed]
    return " ".join(fields) + "\n"


def check_other_instance(text):
    name, nodes, model, parameters = split_instance(text)
    model = model.lower()
    if model not in OTHER_MODELS:
        raise MergeError(f"{name}: device '{model}' is not understood: {text}")
    if len(nodes) not in OTHER_MODELS[model]:
        raise MergeError(f"{name}: {model} with {len(nodes)} nodes: {text}")
    for key, value in parameters:
        spice_number(value)


def element_value(text):
    tokens = text.split()
    if len(tokens) != 4 or any(mark in text for mark in ("=", ";", "$", "'", "{")):
        raise MergeError(f"element line not understood: {text}")
    return spice_number(tokens[3])


def merge(text, copies=False):
    """The netlist with its MOS fingers merged, and counts of what was read and written."""
    statements = logical_lines(text)
    if not any(joined(statement).lower().startswith(".subckt") for statement in statements):
        raise MergeError("no .subckt in the netlist")
    kinds = []
    fingers = {}
    groups = {}
    subcircuit = None
    ended = False
    capacitance = 0.0
    capacitors = 0
    for index, statement in enumerate(statements):
        line = joined(statement)
        head = line.split()[0].lower() if line else ""
        if not line or head.startswith("*"):
            kinds.append("keep")
        elif head == ".subckt":
            if subcircuit is not None:
                raise MergeError("more than one .subckt; the netlist must be flat")
            if len(line.split()) < 2:
                raise MergeError(".subckt without a name")
            subcircuit = line.split()[1]
            kinds.append("keep")
        elif head == ".ends":
            if subcircuit is None or ended:
                raise MergeError(".ends without its .subckt")
            ended = True
            kinds.append("keep")
        elif head == ".end" and ended:
            kinds.append("keep")
        elif subcircuit is None or ended:
            raise MergeError(f"line outside the subcircuit: {line}")
        elif head.startswith("x"):
            model = split_instance(line)[2].lower()
            if model in MOS_MODELS:
                finger = Finger(line)
                fingers[index] = finger
                groups.setdefault(finger.group(copies), []).append(finger)
                kinds.append("mos")
            else:
                check_other_instance(line)
                kinds.append("keep")
        elif head.startswith("c"):
            capacitance += element_value(line)
            capacitors += 1
            kinds.append("keep")
        elif head.startswith("r"):
            element_value(line)
            kinds.append("keep")
        else:
            raise MergeError(f"line not understood: {line}")
    if not ended:
        raise MergeError(f"no .ends for {subcircuit}")

    written = []
    for index, statement in enumerate(statements):
        if kinds[index] == "keep":
            written.extend(statement)
            continue
        finger = fingers[index]
        group = groups[finger.group(copies)]
        if finger is not group[0]:
            continue
        written.append("".join(statement) if len(group) == 1 else merged_line(group, copies))
    summary = {
        "cell": subcircuit,
        "fingers": len(fingers),
        "instances": len(groups),
        "capacitors": capacitors,
        "capacitance": capacitance,
    }
    return "".join(written), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", metavar="IN", type=Path)
    parser.add_argument("target", metavar="OUT", type=Path)
    parser.add_argument(
        "--copies",
        action="store_true",
        help="write each group as m copies of its first instance, which keeps the gate fringe of the fingers",
    )
    arguments = parser.parse_args(argv)
    try:
        try:
            text = arguments.source.read_text()
        except OSError as error:
            raise MergeError(f"cannot read {arguments.source}: {error.strerror}") from error
        body, summary = merge(text, arguments.copies)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1

    command = " ".join([COMMAND, *(["--copies"] if arguments.copies else []), str(arguments.source), str(arguments.target)])
    header = (
        f"* generated by '{command}' from {arguments.source}\n"
        f"* {summary['fingers']} MOS fingers merged into {summary['instances']} instances\n"
    )
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.target.with_name(arguments.target.name + ".partial")
    partial.write_text(header + body)
    partial.replace(arguments.target)
    print(
        f"{summary['cell']}: {summary['fingers']} MOS fingers into {summary['instances']} instances, "
        f"{summary['capacitors']} capacitors of {summary['capacitance'] * 1e15:.4g} fF kept"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
