"""Reading SPICE netlists: schematic and extracted."""

import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnum]?)[a-z]*$", re.I)


class NetlistError(ValueError):
    """A netlist that can't be read."""


def value(text):
    """Return a SPICE number (1.5f, 2e-15, 0.3p) in SI units."""
    m = VALUE.match(text.strip())
    if not m:
        raise NetlistError(f"unread value {text!r}")
    scale = 1e6 if m.group(2).lower() == "meg" else SUFFIX[m.group(2).lower()]
    return float(m.group(1)) * scale


def logical_lines(text):
    """Return the logical lines of a netlist: continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def params(words):
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def schematic(text, top):
    """Flatten the top subcircuit of a schematic one level a time.

    Return (ports, nets, devices): the top's ports, every flat net (a port or inner net of the top, or
    inst.local for an instance's inner net) and the devices as (model, w, l, gate, [drain, source]).
    """
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "lines": []}
        elif head == ".ends":
            current = None
        elif current:
            subckts[current]["lines"].append(words)
    if top.lower() not in subckts:
        raise NetlistError(f"the schematic has no subcircuit {top}")

    nets, devices = set(), []

    def expand(name, mapping, path):
        for words in subckts[name]["lines"]:
            if not words[0].lower().startswith("x"):
                raise NetlistError(f"{name}: only subcircuit instances and kit devices are read, not {words[0]}")
            positional = [w.lower() for w in words[1:] if "=" not in w]
            model, pins = positional[-1], positional[:-1]
            flat = []
            for pin in pins:
                if pin not in mapping:
                    mapping[pin] = f"{path}.{pin}" if path else pin
                    nets.add(mapping[pin])
                flat.append(mapping[pin])
            if model in subckts:
                inner = dict(zip(subckts[model]["ports"], flat))
                if len(inner) != len(subckts[model]["ports"]) or len(flat) != len(subckts[model]["ports"]):
                    raise NetlistError(f"{words[0]}: {len(flat)} pins for {model}'s {len(subckts[model]['ports'])} ports")
                expand(model, inner, f"{path}.{words[0].lower()}" if path else words[0].lower())
            else:
                if len(flat) != 4:
                    raise NetlistError(f"{words[0]}: a kit device needs four pins, not {len(flat)}")
                p = params(words)
                try:
                    devices.append((model, value(p["w"]), value(p["l"]), flat[1], sorted((flat[0], flat[2]))))
                except KeyError as err:
                    raise NetlistError(f"{words[0]}: no {err.args[0]}") from err

    ports = subckts[top.lower()]["ports"]
    nets.update(ports)
    expand(top.lower(), {p: p for p in ports}, "")
    return ports, nets, devices


def extracted(text):
    """Read a flat extracted netlist: return (groups, devices, caps).

    groups maps each node to its net (nodes joined by wiring resistors share one), devices lists
    (model, w, l, gate net, [drain net, source net]), caps lists (net a, net b, farads).
    """
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    raw_devices, caps, resistors = [], [], 0
    for line in logical_lines(text):
        words = line.split()
        kind = words[0][0].lower()
        if words[0].startswith("."):
            continue
        if kind == "r":
            find(words[1].lower())
            parent[find(words[1].lower())] = find(words[2].lower())
            resistors += 1
        elif kind == "c":
            caps.append((words[1].lower(), words[2].lower(), value(words[3])))
        elif kind in "xm":
            positional = [w.lower() for w in words[1:] if "=" not in w]
            p = params(words)
            try:
                raw_devices.append((positional[4], value(p["w"]), value(p["l"]), positional[:4]))
            except (IndexError, KeyError) as err:
                raise NetlistError(f"{words[0]}: unread device line") from err
            for n in positional[:4]:
                find(n)
        else:
            raise NetlistError(f"unread line {line[:60]!r}")
    if not caps and not resistors:
        raise NetlistError("the netlist holds no wiring: is it the extracted one?")
    groups = {n: find(n) for n in list(parent)}
    devices = [(m, w, l, groups[pins[1]], sorted((groups[pins[0]], groups[pins[2]]))) for m, w, l, pins in raw_devices]
    caps = [(groups.get(a, a), groups.get(b, b), f) for a, b, f in caps]
    return groups, devices, caps


def post_layout(text):
    """Return the schematic with pre_layout=0 on every kit device, as the extractor writes it.

    The kit's models add their own estimate of the layout's overlap capacitance when pre_layout is 1,
    its default, so the extracted wiring must not be added on top of it.
    """
    own = {w.split()[1].lower() for w in text.splitlines() if w.lower().startswith(".subckt ")}
    out = []
    for line in text.splitlines():
        words = line.split()
        if out and line.startswith("+") and out[-1].split()[:1] and out[-1].split()[0].lower().startswith("x"):
            raise NetlistError(f"continued instance line {out[-1][:40]!r} is not read")
        if words and words[0].lower().startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if positional and positional[-1].lower() not in own:
                line = re.sub(r"\s+pre_layout=\S+", "", line) + " pre_layout=0"
        out.append(line)
    return "\n".join(out) + "\n"
