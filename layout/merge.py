import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.netlist import NetlistError, logical_lines, read_subcircuits

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def split_device(line):
    """(name, nets, model, parameters) of an X line."""
    words = line.split()
    params = {}
    plain = []
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = value(text)
        else:
            plain.append(word)
    if len(plain) < 4:
        raise NetlistError(f"device line too short: '{line[:60]}'")
    return plain[0], plain[1:-1], plain[-1].lower(), params


def mos_key(model, nets, params):
    drain, gate, source, body = nets
    return (model, round(params["l"] * 1e9), gate, body, frozenset((drain, source)))


def read_extraction(path):
    """Devices, capacitors and port names of Magic's flat netlist."""
    devices, capacitors, ports = [], [], None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
        elif keyword.startswith("x"):
            devices.append(split_device(line))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor line garbled: '{line[:60]}'")
            capacitors.append((words[1], words[2], value(words[3])))
        elif keyword != ".ends":
            raise NetlistError(f"unexpected line in {path}: '{line[:60]}'")
    if ports is None:
        raise NetlistError(f"{path} holds no .subckt")
    if not devices:
        raise NetlistError(f"{path} holds no devices")
    return devices, capacitors


def read_schematic(path, cell):
    """Instance names of the schematic by connection key, in their order."""
    cells = read_subcircuits(Path(path).read_text())
    if cell not in cells:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    ports, lines = cells[cell]
    names = defaultdict(list)
    for line in lines:
        name, nets, model, params = split_device(line)
        nets = [net.lower() for net in nets]
        if model in MOS:
            names[mos_key(model, nets, params)].append((name, nets))
        else:
            names[(model, frozenset(nets[:2]))].append((name, nets))
    return ports, names


def merge(devices):
    """Parallel MOS fingers summed into one entry per connection and finger width."""
    groups = {}
    others = []
    for name, nets, model, params in devices:
        nets = [net.lower() for net in nets]
        if model not in MOS:
            others.append((name, nets, model, params))
            continue
        key = mos_key(model, nets, params) + (round(params["w"] * 1e9),)
        group = groups.setdefault(key, {"w": 0.0, "ng": 0, "nets": nets, "area": defaultdict(float),
                                        "perimeter": defaultdict(float)})
        group["w"] += params["w"]
        group["ng"] += int(params.get("ng", 1))
        for side, net in (("d", nets[0]), ("s", nets[2])):
            group["area"][net] += params.get("a" + side, 0.0)
            group["perimeter"][net] += params.get("p" + side, 0.0)
    return groups, others


def mos_line(name, nets, model, l, w, ng, area, perimeter):
    drain, gate, source, body = nets
    return (f"{name} {drain} {gate} {source} {body} {model} w={w * 1e6:.6g}u l={l * 1e6:.6g}u ng={ng}"
            f" ad={area[0] * 1e12:.6g}p as={area[1] * 1e12:.6g}p pd={perimeter[0] * 1e6:.6g}u"
            f" ps={perimeter[1] * 1e6:.6g}u pre_layout=0")


def write_netlist(extraction, schematic, cell, output):
    devices, capacitors = read_extraction(extraction)
    ports, names = read_schematic(schematic, cell)
    groups, others = merge(devices)
    lines = []
    used = set()
    spare = 0

    # MOS
    # A group takes the names of the schematic's instances on the same nets and is
    # split evenly among them, so probes and mismatch draws follow the schematic.
    for key in sorted(groups, key=str):
        group = groups[key]
        model, l_nm = key[0], key[1]
        members = names.get(key[:5], [])
        count = len(members) if members and group["ng"] % len(members) == 0 else 0
        if count and not any(name.lower() in used for name, _ in members):
            for name, nets in members:
                used.add(name.lower())
                drain, source = nets[0], nets[2]
                area = [group["area"][drain] / count, group["area"][source] / count]
                perimeter = [group["perimeter"][drain] / count, group["perimeter"][source] / count]
                lines.append(mos_line(name, nets, model, l_nm * 1e-9, group["w"] / count,
                                      group["ng"] // count, area, perimeter))
        else:
            spare += 1
            nets = group["nets"]
            area = [group["area"][nets[0]], group["area"][nets[2]]]
            perimeter = [group["perimeter"][nets[0]], group["perimeter"][nets[2]]]
            if nets[0] == nets[2]:
                area, perimeter = [area[0] / 2, area[0] / 2], [perimeter[0] / 2, perimeter[0] / 2]
            lines.append(mos_line(f"XL{spare}", nets, model, l_nm * 1e-9, group["w"], group["ng"],
                                  area, perimeter))

    # PASSIVES
    for name, nets, model, params in others:
        members = [member for member in names.get((model, frozenset(nets[:2])), [])
                   if member[0].lower() not in used]
        if members:
            name = members[0][0]
            used.add(name.lower())
        else:
            spare += 1
            name = f"XL{spare}"
        sizes = " ".join(f"{key}={params[key] * 1e6:.6g}u" for key in ("w", "l") if key in params)
        lines.append(f"{name} {' '.join(nets)} {model} {sizes}")

    # WIRING CAPACITANCE
    connected = {net for line in lines for net in line.split()[1:]}
    summed = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = a.lower(), b.lower()
        if a != b:
            summed[tuple(sorted((a, b)))] += farads
    floating = sorted({net for pair in summed for net in pair} - connected - set(ports))
    lines += [f"C{index} {a} {b} {farads * 1e15:.6g}f" for index, ((a, b), farads) in enumerate(sorted(summed.items()))]
    lines += [f"Rfloat{index} {net} vss 1e15" for index, net in enumerate(floating)]

    missing = [port for port in ports if port not in connected]
    if missing:
        raise NetlistError(f"ports without a device in the layout: {' '.join(missing)}")
    # Magic's own names of unlabelled nets hold characters that SPICE may not take
    aliases = {}
    for net in sorted({word for line in lines for word in line.split() if "#" in word or "/" in word}):
        aliases[net] = f"net{len(aliases) + 1}"
    text = "\n".join(" ".join(aliases.get(word, word) for word in line.split()) for line in lines)
    header = f"* {cell}: written by layout/merge.py from Magic's extraction, parallel fingers merged\n"
    Path(output).write_text(header + f".subckt {cell} {' '.join(ports)}\n{text}\n.ends {cell}\n")
    return len(lines) - len(summed) - len(floating), len(summed)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: merge.py MAGIC_SPICE SCHEMATIC CELL OUTPUT")
    try:
        count, caps = write_netlist(*sys.argv[1:])
    except (NetlistError, OSError, KeyError) as error:
        sys.exit(f"merge.py: {error}")
    print(f"{sys.argv[4]}: {count} devices, {caps} capacitors")
