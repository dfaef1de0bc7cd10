# ----------------------------------------------------------------------------
# wired.py  NF and S21 with the drawn wiring's resistance
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfpost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
WIRES = Path("build/gds/lna_core.wires.json")       # from the project's root
TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
CELL = "lna_core"

# Magic's names: allm6 and allm7 are the two top metals, via5 and via6 their vias
METALS = {"Metal1": "(allm1)/metal1", "Metal2": "(allm2)/metal2", "Metal3": "(allm3)/metal3",
          "Metal4": "(allm4)/metal4", "Metal5": "(allm5)/metal5",
          "TopMetal1": "(allm6)/metal6", "TopMetal2": "(allm7)/metal7"}
CUTS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4",
        "TopVia1": "via5", "TopVia2": "via6"}
VARIANTS = {False: "(),(lvs)", True: "(hrhc),(hrlc)"}  # typical, high end

# SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current Densities"
# (11 years at 105 C). Lines narrower than 0.36 um (Metal1) or 0.3 um (Metal2-5)
# are allowed a fixed 0.36 or 0.6 mA there, more than J x w, so J x w is kept.
J_MAX_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
I_MAX_MA_PER_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                    "TopVia1": 1.4, "TopVia2": 10.0}

# A strip fed at one end whose current leaves evenly along it dissipates as a
# third of its end-to-end resistance.
DISTRIBUTED = 1.0 / 3.0

PINS = ("c", "b", "e", "s")                           # npn13g2, netlist order
TOP_KEYS = {"generator", "cell", "devices", "elements"}
DEVICE_KEYS = {"model", "nets", "count"}
ELEMENT_KEYS = {"net", "a", "b", "layer"}
METAL_KEYS = {"length_um", "width_um"}
WORST_SHOWN = 5


class WireError(Exception):
    """The wiring, the kit or the netlist can't give the wired circuit."""


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


# -- kit ---------------------------------------------------------------------

def read_tech(path, high=False):
    """Sheet resistance (ohm/sq) of each metal and resistance (ohm) of one cut of each via."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise WireError(f"{path}: unreadable ({error})") from None
    wanted = VARIANTS[bool(high)]
    values, inside, seen = {}, False, False
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("variants", "style", "end"):
            inside = words[0] == "variants" and "".join(words[1:]) == wanted
            seen = seen or inside
            continue
        if inside and words[0] in ("resist", "contact") and len(words) >= 3:
            if words[1] in values:
                raise WireError(f"{path}: {words[0]} {words[1]} given twice in variants {wanted}")
            try:
                values[words[1]] = float(words[2]) / 1000.0      # milliohm
            except ValueError:
                raise WireError(f"{path}: unparsed line {line.strip()!r}") from None
    if not seen:
        raise WireError(f"{path}: no block 'variants {wanted}'")
    sheet, cut = {}, {}
    for table, names in ((sheet, METALS), (cut, CUTS)):
        for layer, key in names.items():
            if key not in values or not values[key] > 0:
                raise WireError(f"{path}: no positive value for {key} ({layer}) in variants {wanted}")
            table[layer] = values[key]
    return sheet, cut


# -- resistance --------------------------------------------------------------

def element_resistance(element, sheet, cut):
    """Ohms of one wiring element."""
    layer = element["layer"]
    if layer in METALS:
        r = sheet[layer] * element["length_um"] / element["width_um"]
        return r * DISTRIBUTED if element.get("distributed", False) else r
    return cut[layer] / element["cuts"]


def effective_resistance(edges, injected, ground):
    """Power-equivalent resistance sum(V_k I_k) / I^2 of currents injected at nodes, ground at 0."""
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} - {ground})
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        for p, q in ((a, b), (b, a)):
            if p in index:
                g[index[p], index[p]] += 1.0 / r
                if q in index:
                    g[index[p], index[q]] -= 1.0 / r
    current = np.zeros(len(nodes))
    for node, i in injected.items():
        if node not in index:
            raise WireError(f"{node} is not on the network")
        current[index[node]] += i
    try:
        v = np.linalg.solve(g, current)
    except np.linalg.LinAlgError:
        raise WireError(f"the network around {ground} has a floating part") from None
    total = sum(injected.values())
    return float(sum(v[index[n]] * i for n, i in injected.items()) / total ** 2)


def em_ratio(element, current_a):
    """Current over the kit's electromigration limit for the element."""
    layer = element["layer"]
    if layer in METALS:
        return abs(current_a) * 1e3 / (J_MAX_MA_PER_UM[layer] * element["width_um"])
    return abs(current_a) * 1e3 / (I_MAX_MA_PER_CUT[layer] * element["cuts"])


def up(ratio):
    """Three decimals, rounded up, so that rounding never hides a current over its limit."""
    return f"{math.ceil(ratio * 1000 - 1e-6) / 1000:.3f}"


def worst(ratios, count=WORST_SHOWN):
    """Indices of the count largest ratios, largest first."""
    return sorted(range(len(ratios)), key=lambda k: -ratios[k])[:count]


# -- wiring file -------------------------------------------------------------

def _keys(what, entry, required, optional=()):
    if not isinstance(entry, dict):
        raise WireError(f"{what} is not an object")
    missing = sorted(required - entry.keys())
    if missing:
        raise WireError(f"{what} has no {', '.join(missing)}")
    unknown = sorted(entry.keys() - required - set(optional))
    if unknown:
        raise WireError(f"{what} has unknown key {', '.join(unknown)}")


def _name(what, value):
    if not isinstance(value, str) or not value.strip() or value != value.strip():
        raise WireError(f"{what} is not a name: {value!r}")
    return value


def _positive(what, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WireError(f"{what} is not a number: {value!r}")
    if whole and value != int(value):
        raise WireError(f"{what} is not a whole number: {value!r}")
    if value <= 0:
        raise WireError(f"{what} is not positive: {value!r}")
    return int(value) if whole else float(value)


def read_wires(path):
    """The wiring file, its schema checked."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise WireError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: unreadable ({error})") from None
    except json.JSONDecodeError as error:
        raise WireError(f"{path}: not JSON ({error})") from None
    _keys(str(path), data, TOP_KEYS)
    _name("generator", data["generator"])
    if data["cell"] != CELL:
        raise WireError(f"{path}: cell is {data['cell']!r}, not {CELL!r}")

    # devices
    devices = data["devices"]
    if not isinstance(devices, dict) or not devices:
        raise WireError(f"{path}: devices is not a non-empty object")
    lowered = set()
    for name, device in devices.items():
        if not re.fullmatch(r"[A-Za-z]\w*", name):
            raise WireError(f"device class {name!r} is not a name of letters, digits and _")
        if name.lower() in lowered:
            raise WireError(f"device class {name!r} differs from another only in case")
        lowered.add(name.lower())
        _keys(f"device class {name}", device, DEVICE_KEYS)
        _name(f"{name}'s model", device["model"])
        _positive(f"{name}'s count", device["count"], whole=True)
        nets = device["nets"]
        if device["model"].lower() == "npn13g2":
            _keys(f"{name}'s nets", nets, {"c", "b", "e"}, {"s"})
            for pin, net in nets.items():
                _name(f"{name}'s net {pin}", net)
        else:
            if not isinstance(nets, list) or len(nets) != 2:
                raise WireError(f"{name}'s nets is not a list of two nets")
            for net in nets:
                _name(f"{name}'s net", net)
            if nets[0].lower() == nets[1].lower():
                raise WireError(f"{name}'s two nets are one")

    # elements
    elements = data["elements"]
    if not isinstance(elements, list) or not elements:
        raise WireError(f"{path}: elements is not a non-empty list")
    for k, element in enumerate(elements):
        what = f"element {k}"
        if not isinstance(element, dict) or "layer" not in element:
            raise WireError(f"{what} has no layer")
        layer = element["layer"]
        if layer in METALS:
            _keys(what, element, ELEMENT_KEYS | METAL_KEYS, {"distributed"})
            _positive(f"{what}'s length_um", element["length_um"])
            _positive(f"{what}'s width_um", element["width_um"])
            if not isinstance(element.get("distributed", False), bool):
                raise WireError(f"{what}'s distributed is not true or false")
        elif layer in CUTS:
            _keys(what, element, ELEMENT_KEYS | {"cuts"})
            _positive(f"{what}'s cuts", element["cuts"], whole=True)
        else:
            raise WireError(f"{what}: unknown layer {layer!r}")
        for key in ("net", "a", "b"):
            _name(f"{what}'s {key}", element[key])
        if element["a"].lower() == element["b"].lower():
            raise WireError(f"{what} joins {element['a']} to itself")
    return data


# -- netlist -----------------------------------------------------------------

def _spice_lines(text):
    """Logical lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """Lines of the netlist, the cell's element lines, its instances and its nodes."""
    lines = _spice_lines(text)
    start = end = None
    for k, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", CELL] and start is None:
            start = k
        elif words[:1] == [".ends"] and start is not None and end is None:
            end = k
    if start is None or end is None:
        raise WireError(f"no .subckt {CELL} ... .ends in the netlist")
    nodes = {w.lower(): w for w in lines[start].split()[2:] if "=" not in w}
    instances = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX":
            positional = [w for w in words if "=" not in w]
            pins = positional[1:-1]
            instances.append({"line": k, "name": words[0], "model": positional[-1].lower(),
                              "nodes": pins})
        else:
            pins = words[1:3]
        for node in pins:
            nodes.setdefault(node.lower(), node)
    return {"lines": lines, "end": end, "instances": instances, "nodes": nodes}


# The K-th match in netlist order is instance K. A class's instances are
# identical devices, so which drawn place each stands for biases no figure.
def match_devices(netlist, devices):
    """For each device class, its instances in netlist order."""
    matched, taken = {}, {}
    for name, device in devices.items():
        model, nets = device["model"].lower(), device["nets"]
        found = []
        for instance in netlist["instances"]:
            if instance["model"] != model:
                continue
            pins = [n.lower() for n in instance["nodes"]]
            if model == "npn13g2":
                hit = len(pins) >= len(PINS) and all(pins[PINS.index(p)] == n.lower()
                                                      for p, n in nets.items())
            else:
                hit = len(pins) >= 2 and sorted(pins[:2]) == sorted(n.lower() for n in nets)
            if hit:
                if instance["name"] in taken:
                    raise WireError(f"{instance['name']} is in classes {taken[instance['name']]} and {name}")
                taken[instance["name"]] = name
                found.append(instance)
        if len(found) != device["count"]:
            raise WireError(f"device class {name}: {len(found)} {model} on {nets} in the netlist, "
                            f"the wiring says {device['count']}")
        matched[name] = found
    return matched


def _node_name(name):
    return "wire_" + re.sub(r"\W", "_", name)


def _terminal(name, devices):
    """(class, index, pin) of a terminal name, or None."""
    m = re.fullmatch(r"([^./]+)\.(\d+)\.([^./]+)", name)
    return (m[1], int(m[2]), m[3]) if m and m[1] in devices else None


def label_nets(wires, netlist):
    """The extraction net that each element label ("net") stands for."""
    devices, reached = wires["devices"], {}
    for k, element in enumerate(wires["elements"]):
        found = reached.setdefault(element["net"].lower(), set())
        for side in ("a", "b"):
            name = element[side]
            if "/" in name or _terminal(name, devices):
                continue
            if name.lower() not in netlist["nodes"]:
                raise WireError(f"element {k}: unknown node {name}")
            found.add(name.lower())
    owner = {}
    for label, nets in reached.items():
        if len(nets) != 1:
            raise WireError(f"the elements of net {label} reach "
                            + (f"nets {', '.join(sorted(nets))}" if nets else "no net of the extraction"))
        net = nets.pop()
        if label in netlist["nodes"] and label != net:
            raise WireError(f"the elements of net {label} reach net {net}")
        if net in owner:
            raise WireError(f"nets {owner[net]} and {label} both reach net {net}")
        owner[net] = label
    return {label: net for net, label in owner.items()}


def resolve(wires, netlist):
    """Each element's two ends as (kind, key, label), kind terminal, internal or net."""
    devices = wires["devices"]
    nets = label_nets(wires, netlist)
    internal_label = {}
    ends = []
    for k, element in enumerate(wires["elements"]):
        label = element["net"].lower()
        pair = []
        for side in ("a", "b"):
            name = element[side]
            terminal = _terminal(name, devices)
            if "/" in name:
                key = name.lower()
                if internal_label.setdefault(key, label) != label:
                    raise WireError(f"internal node {name} is on nets {internal_label[key]} and {label}")
                pair.append(("internal", key, label))
            elif terminal:
                cls, index, pin = terminal
                device = devices[cls]
                if index >= device["count"]:
                    raise WireError(f"element {k}: {name}: {cls} has {device['count']} instances")
                if device["model"].lower() == "npn13g2":
                    if pin not in device["nets"]:
                        raise WireError(f"element {k}: {name}: unknown pin {pin} of {cls}")
                    pin_net = device["nets"][pin]
                else:
                    if pin.lower() not in [n.lower() for n in device["nets"]]:
                        raise WireError(f"element {k}: {name}: {cls} sits on no net {pin}")
                    pin_net = pin
                if pin_net.lower() != nets[label]:
                    raise WireError(f"element {k}: {name} is on net {pin_net}, "
                                    f"the elements of {element['net']} on {nets[label]}")
                pair.append(("terminal", (cls, index, pin.lower()), label))
            else:
                pair.append(("net", name.lower(), label))
        ends.append(pair)
    return ends, nets


def _node(end):
    kind, key, _ = end
    return ("terminal",) + key if kind == "terminal" else (kind, key)


def check_connected(ends):
    """Every terminal and internal node reaches an extraction net through the elements."""
    parent = {}

    def root(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b in ends:
        parent[root(_node(a))] = root(_node(b))
    grounded = {root(_node(e)) for pair in ends for e in pair if e[0] == "net"}
    for pair in ends:
        for end in pair:
            if root(_node(end)) not in grounded:
                kind, key, net = end
                label = ".".join(str(x) for x in key) if kind == "terminal" else key
                raise WireError(f"{kind} node {label} on net {net} reaches no net of the extraction")


def rewire(text, wires, sheet, cut):
    """The wired netlist, the added resistors and the effective resistances."""
    netlist = read_netlist(text)
    matched = match_devices(netlist, wires["devices"])
    ends, nets = resolve(wires, netlist)
    check_connected(ends)

    # fresh nodes for rewired terminals and internal nodes
    names = {}
    for pair, element in zip(ends, wires["elements"]):
        for end, side in zip(pair, ("a", "b")):
            if end[0] == "net":
                names[_node(end)] = netlist["nodes"][end[1]]
            else:
                names.setdefault(_node(end), _node_name(element[side]))
    fresh = [n for node, n in names.items() if node[0] != "net"]
    clash = [n for n in fresh if n.lower() in netlist["nodes"]]
    if clash or len({n.lower() for n in fresh}) != len(fresh):
        raise WireError(f"wiring node names clash: {sorted(set(clash)) or 'two internal names'}")

    # terminals
    lines = list(netlist["lines"])
    for node, new in names.items():
        if node[0] != "terminal":
            continue
        _, cls, index, pin = node
        instance = matched[cls][index]
        if wires["devices"][cls]["model"].lower() == "npn13g2":
            position = PINS.index(pin)
        else:
            position = [n.lower() for n in instance["nodes"][:2]].index(pin)
        words = lines[instance["line"]].split()
        count = -1
        for w, word in enumerate(words):
            if "=" not in word:
                count += 1
                if count == position + 1:
                    words[w] = new
                    break
        lines[instance["line"]] = " ".join(words)

    # resistors
    resistors = []
    added = [f"* drawn wiring's resistance, {len(wires['elements'])} elements"]
    for k, (pair, element) in enumerate(zip(ends, wires["elements"])):
        r = element_resistance(element, sheet, cut)
        a, b = names[_node(pair[0])], names[_node(pair[1])]
        resistors.append({"name": f"Rwire{k}", "ohm": r, "element": element})
        size = (f"{element['length_um']:g} x {element['width_um']:g} um"
                + (", distributed" if element.get("distributed") else "")
                if element["layer"] in METALS else f"{element['cuts']} cuts")
        added.append(f"Rwire{k} {a} {b} {r:.6g} $ {element['net']} {element['layer']} {size}")
    lines[netlist["end"]:netlist["end"]] = added

    # effective series resistance of each rewired (net, class, pin)
    groups = {}
    for pair in ends:
        for end in pair:
            if end[0] == "terminal":
                groups.setdefault((end[2],) + (end[1][0], end[1][2]), set()).add(_node(end))
    effective = {}
    for (label, cls, pin), terminals in sorted(groups.items()):
        edges = [(_node(a), _node(b), resistor["ohm"])
                 for (a, b), resistor in zip(ends, resistors) if a[2] == label]
        share = 1.0 / len(terminals)
        name = re.sub(r"\W", "_", f"r_{label}_{cls}_{pin}_ohm".lower())
        effective[name] = effective_resistance(edges, {t: share for t in terminals}, ("net", nets[label]))
    return "\n".join(lines) + "\n", resistors, effective


# -- decks -------------------------------------------------------------------

def _substitute(text, pattern, replacement, what, deck):
    new, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise WireError(f"{deck}: {what} found {count} times, not once")
    return new


def wired_deck(text, osdi, deck, after_op="", header_params=()):
    """A bench deck on the wired core: header, wired netlist, board, resistor model.
    The deck's own value of a parameter that the header sets (vdd, and
    iref_scale under --at) is dropped, since a later .param would win."""
    text = _substitute(text, r"^\.include \.\./cells/lna\.sp\n",
                       ".include header.spice\n.include core_wired.spice\n.include board.sp\n",
                       "'.include ../cells/lna.sp'", deck)
    text = _substitute(text, r"^(\.param\b.*?)\s+vdd=\S+", r"\1", "'vdd=' on a .param line", deck)
    for name in header_params:
        if name != "vdd":
            text = re.sub(rf"^(\.param\b.*?)\s+{re.escape(name)}=\S+", r"\1", text, flags=re.M)
    text = re.sub(r"^\.param[ \t]*(\$.*)?\n", "", text, flags=re.M)  # ngspice refuses an empty one
    text = _substitute(text, r"^\.control\n",
                       lambda m: f".control\nset num_threads=1\npre_osdi {osdi}\n", "'.control'", deck)
    text = _substitute(text, r"^(XBRD\s.*\blna_board\b.*?)[ \t]*$", r"\1 e1_rail=0",
                       "the XBRD line of lna_board", deck)
    if after_op:
        text = _substitute(text, r"^op\n", lambda m: "op\n" + after_op, "'op'", deck)
    return text


def read_currents(log_text, resistors):
    """DC current of each added resistor, from the deck's `print @r...[i]` lines."""
    found = {}
    for m in re.finditer(r"^@r\.xdut\.(rwire\d+)\[i\]\s*=\s*(\S+)\s*$", log_text, re.M):
        try:
            found[m[1]] = float(m[2])
        except ValueError:
            pass
    currents = []
    for resistor in resistors:
        value = found.get(resistor["name"].lower())
        if value is None or not math.isfinite(value):
            raise WireError(f"no current printed for {resistor['name']}")
        currents.append(value)
    return currents


def wire_high():
    value = os.environ.get("SIGNOFF_WIRE_HIGH", "0").strip()
    try:
        number = float(value)
    except ValueError:
        number = None
    if number not in (0.0, 1.0):
        raise WireError(f"wire_high is {value!r}, not 0 or 1")
    return number == 1.0


# -- main --------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        raise WireError(f"SIGNOFF_DIR is not a folder: {folder!r}")
    run = Path(folder)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    high = wire_high()
    sheet, cut = read_tech(kit / TECH, high)
    osdi = kit / OSDI
    if not osdi.is_file():
        raise WireError(f"{osdi} is missing")
    wires_path = Path(os.environ.get("OURUWB_WIRES", str(WIRES)))
    wires = read_wires(wires_path)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise WireError(f"{name} is not set")

    # run folder: header, wired core, board
    header = Path(os.environ["SIGNOFF_HEADER"])
    if header.resolve() != (run / "header.spice").resolve():
        shutil.copy(header, run / "header.spice")
    header_params = re.findall(r"^\.param\s+(\w+)\s*=", (run / "header.spice").read_text(), re.M)
    core, resistors, effective = rewire(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                        wires, sheet, cut)
    (run / "core_wired.spice").write_text(core)
    for name in rfpost.BOARD_FILES:
        shutil.copy(ROOT / "cells" / name, run / name)

    # the noise and sparams decks on it, the currents from the noise deck's op
    prints = "".join(f"print @r.xdut.{r['name'].lower()}[i]\n" for r in resistors)
    logs = {}
    for bench, output, after_op in (("noise", "noise.txt", prints), ("sparams", "sparams.txt", "")):
        deck = f"wired_{bench}.sp"
        text = (BENCHES / f"{bench}.sp").read_text()
        (run / deck).write_text(wired_deck(text, osdi, deck, after_op, header_params))
        logs[bench] = rfpost.run_deck(run, deck, [output])
        values = rfpost.read_log_values(run / deck.replace(".sp", ".log"), ("ic1_ma", "bias_ok"))
        if values["bias_ok"] != 1:
            raise WireError(f"{deck}: bias_ok = {values['bias_ok']:g}, ic1_ma = {values['ic1_ma']:g}")
    figures = rfpost.noise_figures(*rfpost.read_noise(run / "noise.txt"))
    figures.update(rfpost.sparams_figures(rfpost.read_sparams(run / "sparams.txt")))

    # current density
    currents = read_currents(logs["noise"], resistors)
    ratios = [em_ratio(r["element"], i) for r, i in zip(resistors, currents)]

    print(f"wiring from {wires_path}, {len(resistors)} elements, "
          f"{'high-end' if high else 'typical'} sheet and cut values")
    for k in worst(ratios):
        element = resistors[k]["element"]
        print(f"current density {up(ratios[k])} of the limit: {resistors[k]['name']} {element['net']} "
              f"{element['layer']} {element['a']} to {element['b']}, {abs(currents[k]) * 1e3:.4f} mA")
    print("\n".join(rfpost.figure_lines(figures, ["nf_max_db", "peak_s21_db", "flat_db",
                                                  "s11_max_db", "rej_1g8_db", "mu_min"])))
    print(f"ic1_ma = {values['ic1_ma']:.2f}")
    print("bias_ok = 1")
    print(f"wire_high = {int(high)}")
    for label, r in effective.items():
        print(f"{label} = {r:.3f}")
    print(f"em_ratio_max = {up(max(ratios))}")


if __name__ == "__main__":
    try:
        main()
    except (WireError, rfpost.PostError, OSError) as error:
        fail(str(error))
