# ---------------------------------------------------------------------------
# model_decks.py   decks, logs and parameter files of the model bench
# ---------------------------------------------------------------------------
import math
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
FAILURES = re.compile(r"error|interrupted|transient op|timestep too small|fatal", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix (10k, 1meg, 100f)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
            if suffix.startswith(name):
                return value * SUFFIXES[name]
        raise ValueError(f"unknown scale suffix in {text!r}")
    return value


# ---------------------------------------------------------------------------
# Sources in the project
# ---------------------------------------------------------------------------

def wire_loads(top_text):
    """Routing capacitors of nwr_top, as {net: (name, value)}."""
    loads = {}
    for line in top_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_"):
            loads[fields[1]] = (fields[0], fields[3])
    if not loads:
        raise ValueError("no routing capacitors (cw_*) in the top level")
    return loads


def nanowire_parameters(snspd_text):
    """The bench nanowire's defaults, in the units of the model's parameters."""
    lines = []
    for line in snspd_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = next((line for line in lines if line.lower().startswith(".subckt snspd")), None)
    if header is None:
        raise ValueError("no .subckt snspd")
    defaults = dict(re.findall(r"(\w+)=(\S+)", header))
    elements = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0].lower() in ("cpad", "lbond"):
            elements[fields[0].lower()] = spice_number(fields[3])
    scales = {"lk": ("lk_nh", 1e9), "rhot": ("rhot_kohm", 1e-3), "icrit": ("icrit_ua", 1e6),
              "iheal": ("iheal_ua", 1e6), "theal": ("theal_ps", 1e12), "tset": ("tset_ps", 1e12),
              "tsnap": ("tsnap_ps", 1e12), "hmin": ("hmin", 1.0)}
    result = {}
    for key, (name, scale) in scales.items():
        if key not in defaults:
            raise ValueError(f"the bench nanowire has no default for {key}")
        result[name] = spice_number(defaults[key]) * scale
    if set(elements) != {"cpad", "lbond"}:
        raise ValueError("the bench nanowire's pad or bond wire is missing")
    result["cpad_ff"] = elements["cpad"] * 1e15
    result["lbond_nh"] = elements["lbond"] * 1e9
    return result


def top_header(top_text):
    """The .subckt line of nwr_top, continuation lines joined."""
    header = None
    for line in top_text.splitlines():
        if header is not None:
            if line.startswith("+"):
                header += " " + line[1:].strip()
                continue
            break
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "nwr_top":
            header = line.strip()
    if header is None:
        raise ValueError("no .subckt nwr_top")
    return " ".join(header.split())


def top_blocks(top_text):
    """Leaf instances of nwr_top, as {name: [node, ..., subcircuit]}."""
    lines = []
    for line in top_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks = {}
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "nwr_top":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            blocks[fields[0]] = fields[1:]
    if not blocks:
        raise ValueError("no leaf instances in nwr_top")
    return blocks


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def render(template, header, netlist, root, loads, blocks=None, top=None):
    """Fill a deck template: @HEADER@, @NETLIST@, @ROOT@, @LOADS net ...@,
    @BLOCKS name[:net=other,...] ...@, as nwr_top wires its leaves with vss
    on ground and the listed nets of one instance renamed, and @TOP@, the
    .subckt line of nwr_top."""
    def routing(match):
        lines = []
        for net in match.group(1).split():
            if net not in loads:
                raise ValueError(f"no routing capacitor for {net}")
            name, value = loads[net]
            lines.append(f"{name} {net} 0 {value}")
        return "\n".join(lines)

    def instances(match):
        lines = []
        for entry in match.group(1).split():
            name, _, renames = entry.partition(":")
            if not blocks or name not in blocks:
                raise ValueError(f"nwr_top has no instance {name}")
            *nodes, subcircuit = blocks[name]
            swap = {"vss": "0"}
            for rename in filter(None, renames.split(",")):
                net, _, other = rename.partition("=")
                if net not in nodes or not other:
                    raise ValueError(f"{name} has no net {net} to rename")
                swap[net] = other
            lines.append(" ".join([name] + [swap.get(node, node) for node in nodes] + [subcircuit]))
        return "\n".join(lines)

    text = template.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    text = text.replace("@ROOT@", root)
    text = re.sub(r"@LOADS ([^@\n]*)@", routing, text)
    text = re.sub(r"@BLOCKS ([^@\n]*)@", instances, text)
    if "@TOP@" in text:
        if top is None:
            raise ValueError("no .subckt line of nwr_top for @TOP@")
        text = text.replace("@TOP@", top)
    if "@" in text:
        raise ValueError("a placeholder is left in the deck")
    return text


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def figure_lines(text, strict=False):
    """(name, value) for each line 'name = number' of a log, in order. A value
    that is no finite number is skipped, or refused where strict is set."""
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            if strict:
                raise ValueError(f"not a number in {line.strip()!r}") from None
            continue
        if not math.isfinite(value):
            if strict:
                raise ValueError(f"not finite: {line.strip()!r}")
            continue
        yield match.group(1), value


def figures(text):
    """Lines 'name = number' of a log, as a dict; other lines are ignored."""
    return dict(figure_lines(text))


def failures(text):
    """Lines of a simulator log that say a run or a measure went wrong."""
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_file(parameters, title):
    lines = [f"# {title}"]
    width = max(len(name) for name in parameters)
    for name, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ValueError(f"bad parameter name {name!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name:<{width}} {value:.9g}")
    return "\n".join(lines) + "\n"
