import re
import tempfile
import types
from pathlib import Path

from mound.sizing import kits, ngspice

# budget lines of the current budget and the pins of the block whose current each one is
SENSED = {
    "Core branches X and Y": [("pg_mirror", "OUT1")],
    "A1 first stage": [("pg_mirror", "OUT2")],
    "PTAT copy MP3 and its NMOS diode": [("pg_mirror", "OUT3")],
    "Comparator tail and second stage": [("nb_mirror", "OUT1"), ("nb_mirror", "OUT2")],
    "Divider": [("divider", "RTOP_A")],
}
REFERENCE = "A1 output stage (reference of the PG mirror)"
REST = "Release current, Schmitt trigger, output and start-up"
PROBES = ("vref", "x", "y", "tap", "pg", "decision")
CORNERS = ("tt", "ss", "ff")

# node set of A1 and the mirrors at VDD = 3.3 V, where the core's alone lets the DC solution find the driven state
AMPLIFIER_START = {"sky130": {"dx": 1.0, "o1": 1.0, "t": 1.55, "nb": 0.9}}


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} (.*)$", text, re.MULTILINE)
    if match is None:
        raise ValueError(f"the netlist defines no subcircuit {name}")
    return match[1].split()


def sensed(text, block, instance, port, source):
    """The netlist with a 0 V source named `source` in series with one pin of an instance of the block."""
    body, start = _body(text, block)
    found = list(re.finditer(rf"^x{re.escape(instance)} (.*)$", body, re.MULTILINE))
    if len(found) != 1:
        raise ValueError(f"{block} has {len(found)} instances named {instance}")
    fields = found[0][1].split()
    ports = subckt_ports(text, fields[-1])
    if port not in ports:
        raise ValueError(f"{fields[-1]} has no port {port}")
    net = fields[ports.index(port)]
    fields[ports.index(port)] = f"{source}_n"
    line = f"x{instance} {' '.join(fields)}\nv{source} {source}_n {net} 0"
    changed = body[:found[0].start()] + line + body[found[0].end():]
    return text[:start] + changed + text[start + len(body):]


def scaled(text, subckt, terminals, factor):
    """The netlist with the length of every device between the two terminals of a subcircuit scaled by `factor`."""
    body, start = _body(text, subckt)
    pattern = re.compile(rf"^(x\w+ {re.escape(terminals[0])} {re.escape(terminals[1])} .* l=)([\d.eE+-]+)$", re.MULTILINE)
    changed, count = pattern.subn(lambda match: f"{match[1]}{float(match[2]) * factor:.6g}", body)
    if count == 0:
        raise ValueError(f"{subckt} has no device from {terminals[0]} to {terminals[1]}")
    return text[:start] + changed + text[start + len(body):]


def _body(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"the netlist defines no subcircuit {name}")
    return match[0], match.start()


def corner(name, kit="sky130"):
    """The process and resistor corner of a kit's corner name (tt, ss or ff), as the model decks name them."""
    if name not in CORNERS:
        raise ValueError(f"no corner {name!r}; known are {', '.join(CORNERS)}")
    found = kits.get(kit).corners[name]
    return types.SimpleNamespace(process=found.process, res=found.res)


def operating_point(kit, text, corner_name="tt", temperature=27, vdd=3.3, folder=None, start=None):
    """Node voltages and budget-line currents of bor33 at DC, with the core started from its working point.

    `start` gives the node set of the core and of A1; a DC solution without it can land in the core's zero state, and
    one with the core alone set can land in a state where A1 and the PG mirror are driven hard."""
    start = start or {"vref": 1.2, "x": 0.65, "y": 0.65, "pg": vdd - 0.9, **AMPLIFIER_START.get(kit, {})}
    for line, pins in SENSED.items():
        for number, (instance, port) in enumerate(pins):
            text = sensed(text, "bor33", instance, port, f"sense_{_key(line)}_{number}")
    text = sensed(text, "bor33", "pg_mirror", "IN", "sense_reference_0")
    keys = [f"{_key(line)}_{number}" for line, pins in SENSED.items() for number in range(len(pins))]
    keys.append("reference_0")
    nodeset = " ".join(f"v(xdut.{net})={value:g}" for net, value in start.items())
    lets = "\n".join(f"let i_{key} = i(v.xdut.vsense_{key})" for key in keys)
    names = [f"v_{net}" for net in PROBES] + [f"i_{key}" for key in keys] + ["i_supply"]
    body = "\n".join([
        "xdut vdd 0 rst bor33", f"vdd vdd 0 {vdd}", f".nodeset {nodeset}", ".control", "op",
        *[f"let v_{net} = v(xdut.{net})" for net in PROBES], lets, "let i_supply = -i(vdd)",
        "echo point 0", f"print {' '.join(names)}", ".endc"])
    log = run(kit, text, body, corner_name, temperature, folder, "bor33 operating point")
    values = ngspice.points(log, names)[0]

    # a PMOS pin sources and an NMOS or resistor pin sinks, so each branch is taken by its size
    currents = {}
    for line, pins in SENSED.items():
        currents[line] = sum(abs(values[f"i_{_key(line)}_{number}"]) for number in range(len(pins)))
    currents[REFERENCE] = abs(values["i_reference_0"])
    total = values["i_supply"]
    currents[REST] = total - sum(currents.values())
    return {
        "voltages": {net: values[f"v_{net}"] for net in PROBES},
        "currents": currents,
        "total": total,
    }


def budget_misses(currents, budget, tolerance=0.25):
    """Budget lines whose measured current lies more than `tolerance` from the line's typical value."""
    misses = []
    for entry in budget:
        line = entry["line"]
        if line not in currents:
            raise ValueError(f"no current was measured for the budget line {line!r}")
        measured, planned = currents[line], entry["typical"]
        if not planned > 0:
            raise ValueError(f"the budget line {line!r} plans no current")
        if abs(measured / planned - 1) > tolerance:
            misses.append((line, measured, planned))
    return misses


def _key(line):
    return re.sub(r"\W+", "_", line.lower()).strip("_")[:24]


def run(kit, text, body, corner_name="tt", temperature=27, folder=None, title="bor33", seed=None):
    """Run a deck body on a netlist text in batch ngspice, in `folder` or a scratch folder, and return the log.

    With a seed the kit's mismatch is switched on and the run is one sample."""
    with tempfile.TemporaryDirectory(prefix="mound-block-") as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / "block.spice").write_text(text)
        return ngspice.run(kit, "block_run.sp.j2", folder=where, title=title, mismatch=seed is not None, seed=seed,
                           corner=corner(corner_name, kit), temperature=temperature,
                           netlist=str((where / "block.spice").resolve()), body=body)
