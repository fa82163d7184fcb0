import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.netlist import NetlistError, logical_lines, read_subcircuits

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUBSTRATE = "vss"

# N-well to substrate junction at zero bias, from the kit's ngspice diodes.lib, subcircuit
# ddnwpsub (the n-type region of an isolation box to the p-substrate) with xd = 0: area cj
# of doutcaparea_mod, its cjsw on the perimeter, and doutcapcorner_mod's cjsw on 14.4 um.
WELL_AREA_CAP = 70.13e-18  # F/um2
WELL_PERIMETER_CAP = 471.3008e-18  # F/um
WELL_CORNER_CAP = 389.8354e-18 * 14.4  # F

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


# Keys are plain tuples of strings and integers. Their order must never come from a
# hash, because the kit's mismatch draws go to devices in netlist order.
def mos_key(model, nets, params):
    drain, gate, source, body = nets
    return (model, round(params["l"] * 1e9), gate, body, tuple(sorted((drain, source))))


def passive_key(model, nets):
    return (model, tuple(sorted(nets[:2])))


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
    """Instance names of the schematic by connection key, and all names in their order."""
    cells = read_subcircuits(Path(path).read_text())
    if cell not in cells:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    ports, lines = cells[cell]
    names = defaultdict(list)
    order = []
    for line in lines:
        name, nets, model, params = split_device(line)
        nets = [net.lower() for net in nets]
        if model in MOS:
            names[mos_key(model, nets, params)].append((name, nets))
        else:
            names[passive_key(model, nets)].append((name, nets))
        order.append(name.lower())
    return ports, names, order


def read_wells(path):
    """(net, area in um2, perimeter in um) of each n-well, as layout/wells.py writes them."""
    wells = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 5:
            raise NetlistError(f"well line garbled: '{line[:60]}'")
        try:
            area, perimeter = float(words[1]), float(words[2])
        except ValueError:
            raise NetlistError(f"well line garbled: '{line[:60]}'") from None
        if not (area > 0 and perimeter > 0):
            raise NetlistError(f"well without area or perimeter: '{line[:60]}'")
        wells.append((words[0].lower(), area, perimeter))
    return wells


def well_capacitance(area, perimeter):
    """Farads of an n-well of area um2 and perimeter um to the substrate, at zero bias."""
    return area * WELL_AREA_CAP + perimeter * WELL_PERIMETER_CAP + WELL_CORNER_CAP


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
            f" ps={perimeter[1] * 1e6:.6g}u")


def write_netlist(extraction, schematic, cell, output, wells=None):
    devices, capacitors = read_extraction(extraction)
    ports, names, order = read_schematic(schematic, cell)
    groups, others = merge(devices)
    named = {}
    spares = []
    used = set()

    # MOS
    # A group takes the names of the schematic's instances on the same nets and is
    # split evenly among them, so probes and mismatch draws follow the schematic.
    for key in sorted(groups):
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
                named[name.lower()] = mos_line(name, nets, model, l_nm * 1e-9, group["w"] / count,
                                               group["ng"] // count, area, perimeter)
        else:
            nets = group["nets"]
            area = [group["area"][nets[0]], group["area"][nets[2]]]
            perimeter = [group["perimeter"][nets[0]], group["perimeter"][nets[2]]]
            if nets[0] == nets[2]:
                area, perimeter = [area[0] / 2, area[0] / 2], [perimeter[0] / 2, perimeter[0] / 2]
            spares.append(mos_line("", nets, model, l_nm * 1e-9, group["w"], group["ng"], area, perimeter))

    # PASSIVES
    for name, nets, model, params in sorted(others, key=lambda device: (device[2], device[1], sorted(device[3].items()))):
        members = [member for member in names.get(passive_key(model, nets), [])
                   if member[0].lower() not in used]
        sizes = " ".join(f"{key}={params[key] * 1e6:.6g}u" for key in ("w", "l") if key in params)
        text = f" {' '.join(nets)} {model} {sizes}"
        if members:
            name = members[0][0]
            used.add(name.lower())
            named[name.lower()] = name + text
        else:
            spares.append(text)

    # Named devices in the schematic's order, then the rest as numbered spares
    lines = [named[name] for name in order if name in named]
    lines += [f"XL{index}{text}" for index, text in enumerate(spares, 1)]

    # N-WELLS
    # Magic's capacitance-only extraction holds no well to substrate junction. Each
    # well gets the junction's zero-bias capacitance, the largest it takes, because the
    # sign-off's pex refuses the kit's diode subcircuit in this netlist.
    device_nets = {net for line in lines for net in line.split()[1:5]}
    wells = [well for well in wells or [] if well[0] != SUBSTRATE]
    for index, (net, area, perimeter) in enumerate(wells, 1):
        if net not in device_nets:
            raise NetlistError(f"n-well on {net}, which no device of the layout has")
        lines.append(f"CNW{index} {net} {SUBSTRATE} {well_capacitance(area, perimeter) * 1e15:.6g}f")

    # WIRING CAPACITANCE
    # Magic writes its capacitors in a new order on every run, so each pair's sum is
    # taken with fsum, which does not depend on the order.
    connected = {net for line in lines for net in line.split()[1:]}
    parts = defaultdict(list)
    for a, b, farads in capacitors:
        a, b = a.lower(), b.lower()
        if a != b:
            parts[tuple(sorted((a, b)))].append(farads)
    summed = {pair: math.fsum(values) for pair, values in sorted(parts.items())}
    floating = sorted({net for pair in summed for net in pair} - connected - set(ports))
    lines += [f"C{index} {a} {b} {farads * 1e15:.6g}f" for index, ((a, b), farads) in enumerate(summed.items())]
    lines += [f"Rfloat{index} {net} {SUBSTRATE} 1e15" for index, net in enumerate(floating)]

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
    return len(lines) - len(wells) - len(summed) - len(floating), len(summed)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: merge.py MAGIC_SPICE SCHEMATIC CELL WELLS OUTPUT")
    try:
        extraction, schematic, cell, wells, output = sys.argv[1:]
        count, caps = write_netlist(extraction, schematic, cell, output, read_wells(wells))
    except (NetlistError, OSError, KeyError) as error:
        sys.exit(f"merge.py: {error}")
    print(f"{output}: {count} devices, {caps} capacitors and the n-wells")
