import itertools
import re

from besig import BesigError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!()&|*+^'])|(\S))")


def parse_function(text, pins):
    """Liberty function to a callable on a dict of pin levels, and the pins it uses."""
    tokens = []
    for name, op, bad in TOKEN.findall(text):
        if bad:
            raise BesigError(f"function '{text}': unexpected character '{bad}'")
        tokens.append(name or op)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise BesigError(f"function '{text}': ends early")
        if token == "!":
            take()
            inner = primary()
            return lambda v: not inner(v)
        if token == "(":
            take()
            inner = expression()
            if take_or_none() != ")":
                raise BesigError(f"function '{text}': unbalanced parentheses")
            node = inner
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            take()
            if token not in pins:
                raise BesigError(f"function '{text}': unknown pin '{token}'")
            used.add(token)
            node = lambda v, t=token: bool(v[t])
        else:
            raise BesigError(f"function '{text}': unexpected '{token}'")
        while peek() == "'":
            take()
            node = (lambda n: lambda v: not n(v))(node)
        return node

    def take_or_none():
        return take() if peek() is not None else None

    def term():
        node = primary()
        while peek() is not None and (peek() in "&*" or peek() == "!" or peek() == "("
                                      or re.fullmatch(r"[A-Za-z_]\w*", peek())):
            if peek() in "&*":
                take()
            right = primary()
            node = (lambda a, b: lambda v: a(v) and b(v))(node, right)
        return node

    def xor():
        node = term()
        while peek() == "^":
            take()
            right = term()
            node = (lambda a, b: lambda v: a(v) != b(v))(node, right)
        return node

    def expression():
        node = xor()
        while peek() in ("|", "+"):
            take()
            right = xor()
            node = (lambda a, b: lambda v: a(v) or b(v))(node, right)
        return node

    used = set()
    if not tokens:
        raise BesigError(f"function '{text}' is empty")
    root = expression()
    if position != len(tokens):
        raise BesigError(f"function '{text}': unexpected '{tokens[position]}'")
    return root, used


def check_when(text, pins):
    """A when condition must parse and use only the cell's input pins."""
    if not isinstance(text, str) or not text.strip():
        raise BesigError(f"when condition {text!r} is empty")
    parse_function(text, pins)
    return text


def when_text(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def output_condition(cell, out, entry, key, inputs):
    """A Liberty expression of an output pin, with the cell and pin named in any error."""
    try:
        return parse_function(entry[key], inputs)
    except BesigError as err:
        raise BesigError(f"{cell['cell']}: output {out} {key}: {err}") from None


def combinational(cell):
    """Arcs of each output: one entry per related pin, with its sensitising side states.

    A three-state output is held driven: its three_state pins join the side states at levels that enable it.
    """
    pins = cell["pins"]
    inputs = sorted(p for p, e in pins.items() if e["direction"] == "input")
    arcs = []
    for out, entry in sorted(pins.items()):
        if entry["direction"] != "output":
            continue
        if "function" not in entry:
            raise BesigError(f"{cell['cell']}: output {out} has no function")
        function, support = output_condition(cell, out, entry, "function", inputs)
        disabled, enable_pins = None, set()
        if entry.get("three_state") is not None:
            disabled, enable_pins = output_condition(cell, out, entry, "three_state", inputs)
            shared = sorted(support & enable_pins)
            if shared:
                raise BesigError(f"{cell['cell']}: output {out} has {', '.join(shared)} in both its function "
                                 "and its three_state condition, which is not supported")
        for pin in sorted(support):
            side = [p for p in sorted(support | enable_pins) if p != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, levels))
                if disabled is not None and disabled(state):
                    continue
                low = function({**state, pin: 0})
                high = function({**state, pin: 1})
                if low != high:
                    states.append({"state": state, "sense": "positive_unate" if high else "negative_unate"})
            if not states:
                continue
            senses = {s["sense"] for s in states}
            if len(senses) == 1:
                arcs.append({"name": f"{pin}_{out}", "pin": out, "related_pin": pin,
                             "timing_type": "combinational", "timing_sense": senses.pop(),
                             "when": None, "states": [s["state"] for s in states]})
            else:
                for s in states:
                    arcs.append({"name": f"{pin}_{out}_{when_text(s['state']).replace('!', 'n').replace('&', '_')}",
                                 "pin": out, "related_pin": pin, "timing_type": "combinational",
                                 "timing_sense": s["sense"], "when": when_text(s["state"]),
                                 "states": [s["state"]]})
    if not arcs:
        raise BesigError(f"{cell['cell']}: no timing arc found")
    return arcs


OTHER = {"rise": "fall", "fall": "rise"}


def three_state(cell):
    """Enable and disable arcs of each three-state output, one of each for every pin of its condition.

    Each state maps the related pin's edge to the output's Liberty edge. A disable arc's rise leaves 0 and
    its fall leaves 1, as Liberty defines it.
    """
    pins = cell["pins"]
    inputs = sorted(p for p, e in pins.items() if e["direction"] == "input")
    arcs = []
    for out, entry in sorted(pins.items()):
        if entry["direction"] != "output" or entry.get("three_state") is None:
            continue
        function, support = output_condition(cell, out, entry, "function", inputs)
        disabled, enable_pins = output_condition(cell, out, entry, "three_state", inputs)
        for pin in sorted(enable_pins):
            side = [p for p in sorted(support | enable_pins) if p != pin]
            found = {"three_state_enable": [], "three_state_disable": []}
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, levels))
                off_low, off_high = disabled({**state, pin: 0}), disabled({**state, pin: 1})
                if off_low == off_high:
                    continue
                enabling = "rise" if off_low else "fall"
                level = function(state)
                found["three_state_enable"].append((state, enabling, "rise" if level else "fall"))
                found["three_state_disable"].append((state, OTHER[enabling], "fall" if level else "rise"))
            for kind, entries in found.items():
                if not entries:
                    continue
                edges = {e for _, e, _ in entries}
                if len(edges) != 1:
                    raise BesigError(f"{cell['cell']}: {pin} both enables and disables {out} on the same edge "
                                     "in different states, which is not supported")
                edge = edges.pop()
                arcs.append({"name": f"{pin}_{out}_{kind.split('_')[-1]}", "pin": out, "related_pin": pin,
                             "timing_type": kind,
                             "timing_sense": "positive_unate" if edge == "rise" else "negative_unate",
                             "when": None, "states": [s for s, _, _ in entries],
                             "edges": [{e: o} for _, e, o in entries]})
    return arcs


def timing_arcs(cell):
    """Every arc of the cell: combinational first, then the enable and disable arcs of three-state outputs."""
    return combinational(cell) + three_state(cell)
