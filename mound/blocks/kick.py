import argparse
import re
import sys

from mound import tech
from mound.blocks import bor33, operating, render
from mound.sizing import ngspice

VDD = 3.0
CLOSE, OPEN, END = 150e-6, 200e-6, 250e-6


def driven(text, edge):
    """The netlist with the decision trigger's input cut from the comparator and stepped in `edge` seconds.

    The switch and its dummies are then driven by the block's own trigger and buffer, with their own edges."""
    body, start = operating._body(text, "bor33")
    lines = []
    for line in body.splitlines():
        if line.startswith("xdecision_trigger"):
            line = re.sub(r"\bC2\b", "C2_DRIVEN", line)
        if line.startswith(".ends"):
            # a low trigger input is a low supply, so BAD rises and the switch closes
            lines.append(f"vgate C2_DRIVEN VSS pwl(0 {VDD} {CLOSE:g} {VDD} {CLOSE + edge:g} 0 {OPEN:g} 0 {OPEN + edge:g} {VDD})")
        lines.append(line)
    return text[:start] + "\n".join(lines) + text[start + len(body):]


def body():
    figures = []
    for name, at in (("close", CLOSE), ("open", OPEN)):
        after = at + 25e-6
        figures += [
            f"meas tran {name}_before find v(xdut.tap) at={at - 1e-6:g}",
            f"meas tran {name}_after find v(xdut.tap) at={after:g}",
            f"meas tran {name}_high max v(xdut.tap) from={at:g} to={after:g}",
            f"meas tran {name}_low min v(xdut.tap) from={at:g} to={after:g}",
        ]
    names = [f"{name}_{part}" for name in ("close", "open") for part in ("before", "after", "high", "low")]
    return "\n".join([
        "xdut vdd 0 rst bor33", f"vdd vdd 0 pwl(0 0 10u {VDD})",
        ".control", f"tran 10n {END:g} 0 50n", *figures, "echo point 0", f"print {' '.join(names)}", ".endc"])


def kicks(values):
    """Step of TAP and its excursion outside the span between its settled values, at each edge of the gate."""
    found = {}
    for name in ("close", "open"):
        missing = [part for part in ("before", "after", "high", "low") if f"{name}_{part}" not in values]
        if missing:
            raise ValueError(f"the kick run printed no {', '.join(missing)} for the switch {name}")
        before, after = values[f"{name}_before"], values[f"{name}_after"]
        step = abs(after - before)
        if step == 0:
            raise ValueError(f"TAP does not move when the switch is stepped ({name})")
        excursion = max(values[f"{name}_high"] - max(before, after), min(before, after) - values[f"{name}_low"], 0.0)
        found[name] = (step, excursion)
    return found


def within(step, excursion):
    """A kick passes when it stays below a third of the hysteresis step at TAP."""
    return excursion < step / 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.blocks.kick",
                                     description="step the hysteresis switch's gate and measure the charge kick at TAP")
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temperature", type=float, default=27)
    parser.add_argument("--edge", type=float, default=100e-9, help="rise and fall time of the trigger input in seconds")
    args = parser.parse_args(argv)
    text = driven(render(tech.get(args.kit), bor33.describe(args.kit)), args.edge)
    log = operating.run(args.kit, text, body(), args.corner, args.temperature, title="kick of the hysteresis switch")
    names = [f"{name}_{part}" for name in ("close", "open") for part in ("before", "after", "high", "low")]
    found = kicks(ngspice.points(log, names)[0])
    failed = False
    print(f"kick at TAP, {args.kit} {args.corner} {args.temperature:g} C, VDD {VDD} V, trigger input edge {args.edge * 1e9:g} ns")
    for name, (step, excursion) in found.items():
        verdict = "ok" if within(step, excursion) else "over a third of the step"
        failed |= verdict != "ok"
        print(f"  switch {name:5s}: step {step * 1e3:7.3f} mV, kick {excursion * 1e3:7.3f} mV ({verdict})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
