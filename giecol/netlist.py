from pathlib import Path

PMOS_MODELS = {"sg13_lv_pmos", "sg13_hv_pmos"}
GROUND = "0"


class NetlistError(ValueError):
    """A netlist that cannot be read or flattened."""


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: '{raw[:60]}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _instance(line):
    """(name, nets, cell) of an X line; parameters are dropped."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"instance line too short: '{line[:60]}'")
    return words[0].lower(), [net.lower() for net in words[1:-1]], words[-1].lower()


def read_subcircuits(text):
    """Subcircuits of a netlist as name -> (ports, instance lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            if len(words) < 2:
                raise NetlistError("nameless .subckt")
            current = words[1].lower()
            cells[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def top_instances(text):
    """X lines outside every subcircuit and outside the control block."""
    found = []
    depth = 0
    control = False
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and not control and keyword.startswith("x"):
            found.append(line)
    return found


def flatten(lines, cells, path="", nets=None):
    """Leaf instances under lines, as (hierarchical name, cell, hierarchical nets)."""
    leaves = []
    nets = nets or {}
    for line in lines:
        name, local, cell = _instance(line)
        full = path + name
        mapped = [_net(net, path, nets) for net in local]
        if cell in cells:
            ports, body = cells[cell]
            if len(ports) != len(mapped):
                raise NetlistError(f"{full}: {len(mapped)} nets for the {len(ports)} ports of {cell}")
            leaves += flatten(body, cells, full + ".", dict(zip(ports, mapped)))
        else:
            leaves.append((full, cell, mapped))
    return leaves


def _net(net, path, nets):
    if net in nets:
        return nets[net]
    if net == GROUND:
        return GROUND
    return path + net


def pmos_well_bias(leaves, voltage):
    """Forward bias of each PMOS well, (name, max(V(d), V(s)) - V(well)), from node voltages.

    voltage maps a hierarchical net to volts. A device whose well sits on its source
    reads zero, or the drain's forward bias if the drain is the higher terminal.
    """
    biases = []
    for name, cell, nets in leaves:
        if cell not in PMOS_MODELS:
            continue
        if len(nets) != 4:
            raise NetlistError(f"{name}: a {cell} needs four nets, has {len(nets)}")
        drain, _, source, well = (_volts(voltage, net, name) for net in nets)
        biases.append((name, max(drain, source) - well))
    if not biases:
        raise NetlistError("no PMOS in the netlist")
    return biases


def _volts(voltage, net, name):
    if net == GROUND:
        return 0.0
    try:
        return float(voltage(net))
    except KeyError:
        raise NetlistError(f"{name}: no voltage for net {net}") from None


def read_netlist(deck, *libraries):
    """Leaf instances of a deck whose subcircuits are in the deck, the libraries or their includes."""
    cells = {}
    for path in (deck, *libraries):
        _read_cells(Path(path), cells, set())
    return flatten(top_instances(Path(deck).read_text()), cells)


def _read_cells(path, cells, seen):
    """Add the subcircuits of a file and of the files it includes, nested first."""
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None
    for line in logical_lines(text):
        words = line.split(maxsplit=1)
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{path}: .include without a file")
            included = Path(words[1].strip().strip("'\""))
            _read_cells(included if included.is_absolute() else path.parent / included, cells, seen)
    cells.update(read_subcircuits(text))
    seen.discard(path)


def role_fingers(leaves, model, drain, source, gate):
    """Fingers of one device role, as (name, reversed), found by model and terminal nets.

    A finger belongs to the role when its gate is on gate and its channel runs between drain
    and source in either order. reversed is true where the netlist has drain and source
    swapped, as layout extraction often does.
    """
    fingers = []
    for name, cell, nets in leaves:
        if cell != model:
            continue
        if len(nets) != 4:
            raise NetlistError(f"{name}: a {cell} needs four nets, has {len(nets)}")
        if nets[1] != gate:
            continue
        if (nets[0], nets[2]) == (drain, source):
            fingers.append((name, False))
        elif (nets[0], nets[2]) == (source, drain):
            fingers.append((name, True))
    if not fingers:
        raise NetlistError(f"no {model} with its gate on {gate} between {drain} and {source}")
    return fingers


def device_probe(name, cell, parameter):
    """ngspice vector of a kit MOS parameter, such as @n.xo.xm1.nsg13_lv_nmos[ids]."""
    return f"@n.{name}.n{cell}[{parameter}]"
