import re
from pathlib import Path

from mound.checks import CheckError, Result

LIMIT = 5.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


def check(path, first, second):
    """The capacitance on two nets of an extracted netlist agrees within LIMIT % of the larger.

    Every capacitor between a net and any other node counts, so one between the two nets counts on both."""
    cards = _cards(path)
    result = Result("symmetric", str(path), False, f"capacitance difference of {first} and {second}", None, "%")
    wanted = {first.lower(): first, second.lower(): second}
    if len(wanted) != 2:
        raise CheckError(f"the check compares two nets, and {first} and {second} are one")
    totals = {name: 0.0 for name in wanted}
    counts = {name: 0 for name in wanted}
    seen = set()
    flat = not any(card.split()[0].lower() == ".subckt" for _, card in cards)

    inside = False
    for number, card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            seen.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if head.startswith("."):
            continue
        seen.update(word.lower() for word in words[1:] if "=" not in word)

        if head.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1:]
            if model and "cap" in model[0].lower():
                result.messages.append(f"line {number}: {words[0]} is an instance of {model[0]}, a capacitor the "
                                       "check cannot read")
            continue
        if not head.startswith("c"):
            continue

        value = _value(words[3]) if len(words) == 4 else None
        if value is None:
            result.messages.append(f"line {number}: cannot read the capacitor card '{card}', where the check reads "
                                   "CNAME NODE NODE VALUE")
            continue
        if value < 0:
            result.messages.append(f"line {number}: the capacitor {words[0]} has a negative value")
            continue
        if not (flat or inside):
            result.messages.append(f"line {number}: the capacitor {words[0]} stands outside the subcircuit")
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if len(nodes) == 1:
            continue
        for node in nodes & wanted.keys():
            totals[node] += value
            counts[node] += 1

    for name, given in wanted.items():
        if name not in seen:
            result.messages.append(f"net {given} is not in the netlist")
        elif not counts[name]:
            result.messages.append(f"no capacitor touches net {given}")
    larger = max(totals.values())
    if not all(counts.values()) or larger <= 0:
        if all(counts.values()):
            result.messages.append(f"the capacitors on {first} and {second} add up to zero")
        return result

    result.figure = round(100 * abs(totals[first.lower()] - totals[second.lower()]) / larger, 6)
    if result.figure > LIMIT:
        result.messages.append(f"{first} holds {totals[first.lower()] * 1e15:.4g} fF and {second} "
                               f"{totals[second.lower()] * 1e15:.4g} fF, {result.figure:.3g} % apart where the "
                               f"limit is {LIMIT:g} % of the larger")
    result.passed = not result.messages
    return result


def _cards(path):
    """Cards of a SPICE netlist as (line number, text), continuation lines joined and comments left out."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist or is not a file")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise CheckError(f"{path} is not a text netlist: {error}") from None

    cards = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise CheckError(f"{path} line {number}: a continuation line with no card before it")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {text[1:].strip()}")
            continue
        cards.append((number, text))

    # flat netlists only, every subcircuit closed
    subcircuits = [number for number, card in cards if card.split()[0].lower() == ".subckt"]
    ends = [number for number, card in cards if card.split()[0].lower().startswith(".ends")]
    if len(subcircuits) > 1:
        raise CheckError(f"{path} holds {len(subcircuits)} subcircuits, where the check reads a flat netlist")
    if len(ends) != len(subcircuits) or (ends and ends[0] < subcircuits[0]):
        raise CheckError(f"{path} has {len(subcircuits)} .subckt and {len(ends)} .ends lines, so it is cut short "
                         "or garbled")
    for number, card in cards:
        if card.split()[0].lower() in (".include", ".inc", ".lib"):
            raise CheckError(f"{path} line {number}: the netlist reads another file, whose capacitors the check "
                             "does not see")
    return cards


def _value(word):
    """A SPICE number with its scale factor, or None when the word is not one."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    letters = match.group(2).lower()
    if not letters:
        return float(match.group(1))
    scale = next((SCALES[key] for key in ("meg", "mil") if letters.startswith(key)), SCALES.get(letters[0]))
    if scale is None:
        return None
    return float(match.group(1)) * scale
