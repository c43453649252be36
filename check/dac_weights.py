#!/usr/bin/env python3
# Bridge DAC weights from the extracted netlist

import argparse
import ast
import math
import os
import re
import sys
from pathlib import Path

try:
    import numpy as np
except ImportError as error:
    sys.exit(f"dac_weights: numpy does not import ({error})")

MSB_BITS = range(10, 4, -1)
LSB_BITS = range(4, -1, -1)
BITS = range(10, -1, -1)

# Physical constants as PSP and JUNCAP2 define them
EPSILON_0 = 8.8541878176e-12
EPSILON_SI = 11.8 * EPSILON_0
CHARGE = 1.6021918e-19
BOLTZMANN = 1.3806505e-23
KELVIN = 273.15

# Corners as signoff runs them
CORNERS = {
    "sky130A": {
        "tt": {"fet": "tt", "cap": "nom", "supply": 1.8, "celsius": 27},
        "ss_hot": {"fet": "ss", "cap": "high", "supply": 1.62, "celsius": 125},
        "ss_cold": {"fet": "ss", "cap": "high", "supply": 1.62, "celsius": -40},
        "ff_hot": {"fet": "ff", "cap": "low", "supply": 1.98, "celsius": 125},
    },
    "ihp-sg13g2": {
        "tt": {"fet": "mos_tt", "cap": "cap_typ", "supply": 1.2, "celsius": 27},
        "ss_hot": {"fet": "mos_ss", "cap": "cap_wcs", "supply": 1.08, "celsius": 125},
        "ss_cold": {"fet": "mos_ss", "cap": "cap_wcs", "supply": 1.08, "celsius": -40},
        "ff_hot": {"fet": "mos_ff", "cap": "cap_bcs", "supply": 1.32, "celsius": 125},
    },
}

# Tolerances of the comparison with the linearity bench
#
# The MIM, junction and overlap figures below agree with an ngspice AC run of
# the same devices within 0.6% at every corner of both kits, and at tt, ss_hot
# and ss_cold every figure agrees with the bench within 0.4%. At ff_hot the
# bench sees leakage that no capacitor network holds. On sky130A the plates
# settle up to 0.9% short of vrefp, and the bench divides the step of X by
# vrefp - vrefn, so its weights read low by that much. On ihp-sg13g2 the off
# switches at X and B conduct within a 15 ns state, and the bench's LSB steps
# come out 0.8% to 1.2% above the network's, with the margin 1.2% below.
#
# Weights and the two ratios margin and alpha are compared relative to the
# bench. 2% covers the effects above, and still fails a weight off by a factor
# of 2, two bits swapped (both weights off by a factor of 2) and array units
# halved against the same Ca (LSB weights up by 40% or more, alpha by 80%).
WEIGHT_TOLERANCE = 0.02
RATIO_TOLERANCE = 0.02
#
# cpb_ratio is compared as a difference, in parts of C_LS, because the figure
# itself is near zero. The bench takes it from ratios of steps, so the leakage
# above hardly reaches it, and it agreed within 0.0003 at every corner. The
# switches at B are 8% of C_LS on ihp-sg13g2, so 0.002 still fails a switch
# model off by a quarter.
CPB_TOLERANCE = 0.002

MIM_DEVICES = {"sky130A": "sky130_fd_pr__cap_mim_m3_1", "ihp-sg13g2": "cap_cmim"}
TRANSISTOR_PATTERN = {
    "sky130A": re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$"),
    "ihp-sg13g2": re.compile(r"^sg13_lv_([np])mos$"),
}


class CheckError(Exception):
    pass


def say(message):
    print(f"dac_weights: {message}", flush=True)


# SPICE numbers and expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_statements(path):
    """Join continuation lines and drop comments, keeping each statement's first line number."""
    statements = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            line = line.rstrip("\n")
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if ";" in stripped or "$" in stripped:
                stripped = re.split(r"\s;|^;|\s\$\s|\$ ", stripped, maxsplit=1)[0].strip()
            if stripped.startswith("+"):
                if not statements:
                    raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
                statements[-1][1] += " " + stripped[1:].strip()
            elif stripped:
                statements.append([number, stripped])
    return statements


ASSIGNMENT = re.compile(r"(?<![<>!=\w.])([a-z_][\w.]*)\s*=(?!=)", re.IGNORECASE)


def split_assignments(text):
    """Split 'a = 1 b = {x + y}' into names and expression texts."""
    matches = list(ASSIGNMENT.finditer(text))
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        pairs.append((match.group(1).lower(), text[match.end():end].strip()))
    return pairs


FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
    "min": min, "max": max, "pow": math.pow, "pwr": math.pow,
    # Random functions stand at their mean, as they do with MC_PR_SWITCH = 0
    "gauss": lambda *values: values[0], "agauss": lambda *values: values[0],
    "unif": lambda *values: values[0], "aunif": lambda *values: values[0],
}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class Parameters:
    """SPICE parameters, read lazily and evaluated on demand."""

    def __init__(self, values=None, parent=None):
        self.values = {name.lower(): value for name, value in (values or {}).items()}
        self.expressions = {}
        self.parent = parent
        self.busy = set()

    def define(self, name, text, origin):
        self.expressions[name.lower()] = (text, origin)
        self.values.pop(name.lower(), None)

    def read_params(self, statements, origin):
        for number, text in statements:
            if re.match(r"^\.param\b", text, re.IGNORECASE):
                for name, expression in split_assignments(text[6:]):
                    self.define(name, expression, f"{origin}:{number}")

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self.busy:
                raise CheckError(f"parameter {name} refers to itself")
            text, origin = self.expressions[name]
            self.busy.add(name)
            try:
                value = self.evaluate(text, origin)
            finally:
                self.busy.discard(name)
            self.values[name] = value
            return value
        if self.parent is not None:
            return self.parent.value(name)
        raise CheckError(f"parameter {name} is not defined")

    def evaluate(self, text, origin="expression"):
        text = text.strip().strip("'\"").strip()
        if text.startswith("{") and text.endswith("}") and text.count("{") == 1:
            text = text[1:-1]
        text = text.replace("{", "(").replace("}", ")")
        text = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])[a-z]*\b",
                      lambda match: repr(parse_number(match.group(0))), text, flags=re.IGNORECASE)
        try:
            tree = ast.parse(text.lower(), mode="eval")
            return float(self.walk(tree.body))
        except CheckError as error:
            raise CheckError(f"{origin}: {error}")
        except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
            raise CheckError(f"{origin}: cannot evaluate '{text}' ({error})")

    def walk(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.walk(node.left), self.walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*[self.walk(argument) for argument in node.args])
        raise ValueError(f"unsupported term {ast.dump(node)[:60]}")


def read_library_section(path, section):
    """Statements between '.lib SECTION' and '.endl' of a corner library."""
    inside = False
    found = []
    for number, text in read_statements(path):
        words = text.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            continue
        if words[0].lower() == ".endl":
            if inside:
                return found
            continue
        if inside:
            found.append((number, text))
    raise CheckError(f"{path} has no section {section}")


def read_models(path, names, statements=None):
    """Cards of the named models (or 'name.N' bins) as lists of (name, expression)."""
    cards = {}
    for number, text in statements or read_statements(path):
        words = text.split(None, 3)
        if len(words) < 3 or words[0].lower() != ".model":
            continue
        base = words[1].lower().split(".")[0]
        if base in names:
            body = text.split(None, 3)[3] if len(words) > 3 else ""
            body = body.strip().lstrip("(").rstrip(")")
            cards[words[1].lower()] = {"origin": f"{path}:{number}", "pairs": split_assignments(body)}
    return cards


class Card:
    """One model card, evaluated against instance and global parameters."""

    def __init__(self, card, scope):
        self.origin = card["origin"]
        self.parameters = Parameters(parent=scope)
        for name, expression in card["pairs"]:
            self.parameters.define(name, expression, self.origin)

    def get(self, name, default=None):
        if name in self.parameters.expressions or name in self.parameters.values:
            return self.parameters.value(name)
        if default is None:
            raise CheckError(f"{self.origin}: the card has no {name}")
        return default


# Netlist

class Netlist:
    def __init__(self, path):
        self.path = path
        self.ports = []
        self.capacitors = []
        self.resistors = []
        self.devices = []


def read_netlist(path, cell="bridge_dac"):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} does not exist")
    netlist = Netlist(path)
    inside = None
    seen = False
    for number, text in read_statements(path):
        words = text.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()

        # Follow the subcircuits, reading only the cell's own
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            if inside is not None:
                raise CheckError(f"{where}: .subckt inside {inside}")
            inside = words[1]
            if inside == cell:
                if seen:
                    raise CheckError(f"{where}: second {cell} subcircuit")
                seen = True
                netlist.ports = words[2:]
            continue
        if keyword == ".ends":
            if inside is None:
                raise CheckError(f"{where}: .ends outside a subcircuit")
            inside = None
            continue
        if inside is None:
            if keyword not in (".end", ".include", ".lib", ".param", ".option", ".options", ".global"):
                raise CheckError(f"{where}: '{text[:80]}' outside a subcircuit")
            continue
        if inside != cell:
            continue
        try:
            letter = keyword[0]
            if letter == "c":
                if len(words) < 4:
                    raise ValueError("too few fields")
                value = parse_number(words[3])
                if len(words) > 4 or value < 0:
                    raise ValueError("unexpected fields or a negative value")
                netlist.capacitors.append((words[1], words[2], value))
            elif letter == "r":
                if len(words) != 4:
                    raise ValueError("expected name, two nodes and a value")
                parse_number(words[3])
                netlist.resistors.append((words[1], words[2]))
            elif letter == "x":
                positional = [word for word in words[1:] if "=" not in word]
                assignments = [word for word in words[1:] if "=" in word]
                if len(positional) < 3 or words.index(positional[-1]) != len(positional):
                    raise ValueError("expected nodes, a device name and then parameters")
                parameters = {}
                for word in assignments:
                    name, _, value = word.partition("=")
                    if not name or not value:
                        raise ValueError(f"bad parameter '{word}'")
                    parameters[name.lower()] = parse_number(value)
                netlist.devices.append({"name": words[0], "nodes": positional[:-1], "model": positional[-1],
                                        "parameters": parameters, "words": assignments, "where": where})
            else:
                raise ValueError(f"element kind '{words[0][0]}' is not handled")
        except ValueError as error:
            raise CheckError(f"{where}: cannot parse '{text[:120]}' ({error})")
    if inside is not None:
        raise CheckError(f"{path}: {inside} has no .ends")
    if not seen:
        raise CheckError(f"{path} holds no {cell} subcircuit")
    return netlist


class Nets:
    """Union of node pieces into nets: by resistor and by the NET__piece prefix."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def rank(self, node):
        return ("__" in node, node not in self.ports, len(node), node)

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            if self.rank(second) < self.rank(first):
                first, second = second, first
            self.parent[second] = first

    def add(self, node):
        self.find(node)
        prefix = node.split("__", 1)[0]
        if prefix != node:
            self.join(prefix, node)


def merge_nets(netlist):
    nets = Nets(netlist.ports)
    for port in netlist.ports:
        nets.add(port)
    for first, second, _ in netlist.capacitors:
        nets.add(first)
        nets.add(second)
    for first, second in netlist.resistors:
        nets.add(first)
        nets.add(second)
        nets.join(first, second)
    for device in netlist.devices:
        for node in device["nodes"]:
            nets.add(node)
    return nets


def locate_nodes(nets):
    """Net roots of X, B and the eleven plates."""
    def root_of(name):
        return nets.find(name) if name in nets.parent else None

    top = root_of("top")
    bridge = root_of("bridge")
    if top is None:
        raise CheckError("the netlist has no node X (net top)")
    if bridge is None:
        raise CheckError("the netlist has no node B (net bridge)")
    if top == bridge:
        raise CheckError("nets top and bridge are joined by wire resistors")
    plates = {}
    missing = []
    for bit in BITS:
        root = root_of(f"bp[{bit}]")
        if root is None:
            missing.append(f"bp[{bit}]")
        elif root in (top, bridge) or root in plates.values():
            raise CheckError(f"bottom plate bp[{bit}] is joined to another DAC node")
        else:
            plates[bit] = root
    if missing:
        raise CheckError(f"the netlist lacks bottom plate{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    return top, bridge, plates


# sky130A models

class Sky130:
    name = "sky130A"

    def __init__(self, root, corner):
        self.folder = root / "libs.tech" / "combined" / "continuous"
        self.fet_models = self.folder / "models_fet.spice"
        self.globals = Parameters({"corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1,
                                   "mc_mm_switch": 0, "mc_pr_switch": 0})
        for name in ("models_global.spice", f"parameters_fet_{corner['fet']}.spice",
                     f"parameters_cap_{corner['cap']}.spice"):
            path = self.folder / name
            if not path.is_file():
                raise CheckError(f"the kit lacks {path}")
            self.globals.read_params(read_statements(path), path)
        self.subcircuits = {}
        self.cards = {}
        self.fet_statements = None

        # Check that the MIM card still has the area-only form used here
        text = (self.folder / "models_capacitors.spice").read_text(errors="replace")
        pattern = (r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}.*?lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}"
                   r".*?carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*")
        block = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", text, re.S | re.I)
        if not block or not re.search(pattern, block.group(1), re.S | re.I):
            raise CheckError("the kit's sky130_fd_pr__cap_mim_m3_1 card no longer has the form "
                             "carea = sw_cap_mim_ca (w + dw) (l + dw)")

    def mim(self, parameters, celsius):
        width = parameters.get("w")
        length = parameters.get("l")
        if width is None or length is None:
            raise CheckError("MIM device without w and l")
        if not (0.1 <= width <= 1000 and 0.1 <= length <= 1000):
            raise CheckError(f"MIM w={width:g} l={length:g} is not in um, as sky130A netlists give it")
        edge = self.globals.value("sw_cap_mim_dw") * 1e6
        area = self.globals.value("sw_cap_mim_ca")
        return area * (width + edge) * (length + edge) * parameters.get("mult", 1.0) * parameters.get("m", 1.0)

    def card(self, device, width, length):
        if device not in self.subcircuits:
            text = self.fet_models.read_text(errors="replace")
            block = re.search(rf"^\.subckt\s+{device}\s(.*?)^\.ends", text, re.S | re.I | re.M)
            line = block and re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", block.group(1), re.M)
            if not line:
                raise CheckError(f"{self.fet_models} has no subcircuit {device} with a transistor in it")
            self.subcircuits[device] = line.group(1).lower()
        model = self.subcircuits[device]
        if model not in self.cards:
            if self.fet_statements is None:
                self.fet_statements = read_statements(self.fet_models)
            self.cards[model] = read_models(self.fet_models, {model}, self.fet_statements)
            if not self.cards[model]:
                raise CheckError(f"{self.fet_models} has no cards of {model}")
        chosen = None
        for name, card in self.cards[model].items():
            limits = dict(card["pairs"])
            try:
                bounds = [float(limits[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
            except (KeyError, ValueError):
                raise CheckError(f"{card['origin']}: bin limits are not plain numbers")
            if bounds[0] * 0.999999 <= length < bounds[1] and bounds[2] * 0.999999 <= width < bounds[3]:
                chosen = card
                break
        if chosen is None:
            raise CheckError(f"no bin of {model} holds w={width * 1e6:.3f}u l={length * 1e6:.3f}u")
        return Card(chosen, self.globals)

    def transistor(self, device, parameters, terminal, supply, celsius):
        """Junction and overlap capacitance of one terminal, gate off and bulk at its rail."""
        scale = 1e-6
        fingers = parameters.get("nf", 1.0)
        multiplier = parameters.get("mult", 1.0) * parameters.get("m", 1.0)
        width = parameters["w"] * scale / fingers
        length = parameters["l"] * scale
        area = parameters.get("ad" if terminal == "d" else "as", 0.0) * scale ** 2
        perimeter = parameters.get("pd" if terminal == "d" else "ps", 0.0) * scale
        card = self.card(device, width, length)
        if card.get("level") != 54:
            raise CheckError(f"{card.origin}: level {card.get('level')} is not BSIM4")
        if card.get("capmod", 2) != 2:
            raise CheckError(f"{card.origin}: capmod {card.get('capmod')} is not handled")
        if card.get("permod", 1) != 1:
            raise CheckError(f"{card.origin}: permod {card.get('permod')} is not handled")

        # Take the drain's own parameters, which default to the source's
        def side(name, default):
            own = name + ("d" if terminal == "d" else "s")
            return card.get(own, card.get(name + "s", default))

        # Apply the temperature rules of tempmod 0
        delta = celsius - card.get("tnom", 27.0)
        bottom = side("cj", 5e-4) * (1 + card.get("tcj", 0.0) * delta)
        wall = side("cjsw", 5e-10) * (1 + card.get("tcjsw", 0.0) * delta)
        edge = side("cjswg", side("cjsw", 5e-10)) * (1 + card.get("tcjswg", 0.0) * delta)
        potential = max(side("pb", 1.0) - card.get("tpb", 0.0) * delta, 0.01)
        wall_potential = max(side("pbsw", 1.0) - card.get("tpbsw", 0.0) * delta, 0.01)
        edge_potential = max(side("pbswg", side("pbsw", 1.0)) - card.get("tpbswg", 0.0) * delta, 0.01)

        # Narrow the drawn width as the card's dwc and its length and width terms say
        wln, wwn = card.get("wln", 1.0), card.get("wwn", 1.0)
        offset = card.get("dwc", card.get("wint", 0.0))
        offset += (card.get("wlc", card.get("wl", 0.0)) / length ** wln
                   + card.get("wwc", card.get("ww", 0.0)) / width ** wwn
                   + card.get("wwlc", card.get("wwl", 0.0)) / (length ** wln * width ** wwn))
        junction_offset = card.get("dwj", offset)
        effective = width + card.get("xw", 0.0) - 2 * offset
        junction_width = width + card.get("xw", 0.0) - 2 * junction_offset

        # Add bottom, STI wall and gate edge at a reverse bias of vcm
        reverse = supply / 2
        wall_length = max(perimeter - junction_width * fingers, 0.0)
        junction = (bottom * area * (1 + reverse / potential) ** -side("mj", 0.5)
                    + wall * wall_length * (1 + reverse / wall_potential) ** -side("mjsw", 0.33)
                    + edge * junction_width * fingers * (1 + reverse / edge_potential) ** -side("mjswg", side("mjsw", 0.33)))

        # Add the overlap with the cgdl term of capmod 2 at vgd = -vcm
        overlap_name = "cgdo" if terminal == "d" else "cgso"
        light_name = "cgdl" if terminal == "d" else "cgsl"
        kappa = card.get("ckappad" if terminal == "d" else "ckappas", card.get("ckappas", 0.6))
        voltage = -supply / 2 - card.get("vfbsdoff", 0.0)
        shifted = voltage + 0.02
        root = math.sqrt(shifted * shifted + 0.08)
        depletion = 0.5 * (shifted - root)
        light = effective * card.get(light_name, 0.0)
        factor = math.sqrt(1 - 4 * depletion / kappa)
        overlap = ((card.get(overlap_name) + card.get("cf", 0.0)) * effective + light
                   - light * (1 - 1 / factor) * (0.5 - 0.5 * shifted / root)) * fingers
        return {"junction": junction * multiplier, "overlap": overlap * multiplier}


# ihp-sg13g2 models

class Sg13g2:
    name = "ihp-sg13g2"
    psp = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

    def __init__(self, root, corner):
        self.folder = root / "libs.tech" / "ngspice" / "models"
        for name in ("cornerCAP.lib", "capacitors_mod.lib", "cornerMOSlv.lib", "sg13g2_moslv_parm.lib"):
            if not (self.folder / name).is_file():
                raise CheckError(f"the kit lacks {self.folder / name}")
        self.capacitors = Parameters()
        self.capacitors.read_params(read_library_section(self.folder / "cornerCAP.lib", corner["cap"]),
                                    self.folder / "cornerCAP.lib")
        self.globals = Parameters()
        self.globals.read_params(read_library_section(self.folder / "cornerMOSlv.lib", corner["fet"]),
                                 self.folder / "cornerMOSlv.lib")
        self.cards = read_models(self.folder / "sg13g2_moslv_parm.lib", set(self.psp.values()))
        missing = set(self.psp.values()) - set(self.cards)
        if missing:
            raise CheckError(f"sg13g2_moslv_parm.lib lacks {', '.join(sorted(missing))}")

        # Read cmim_core and check the cap_cmim subcircuit that scales it
        text = (self.folder / "capacitors_mod.lib").read_text(errors="replace")
        model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.M | re.I)
        block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.S | re.I)
        if not model or not block or not re.search(r"cmim_core\s+l=l/sf\s+w=w/sf\s+scale=1\b", block.group(1), re.I) \
                or not re.search(r"\.param\s+sf\s*=\s*1E-6", block.group(1), re.I):
            raise CheckError("the kit's cap_cmim card no longer has the form cmim_core l=l/sf w=w/sf")
        self.mim_card = Parameters(parent=self.capacitors)
        for name, expression in split_assignments(model.group(1)):
            self.mim_card.define(name, expression, "capacitors_mod.lib cmim_core")

    def mim(self, parameters, celsius):
        width = parameters.get("w")
        length = parameters.get("l")
        if width is None or length is None:
            raise CheckError("MIM device without w and l")
        if not (1e-7 <= width <= 1e-3 and 1e-7 <= length <= 1e-3):
            raise CheckError(f"MIM w={width:g} l={length:g} is not in metres, as ihp-sg13g2 netlists give it")

        # Apply ngspice's capacitor model, in um as the subcircuit passes them
        width, length = width * 1e6, length * 1e6
        value = (self.mim_card.value("cj") * width * length
                 + 2 * self.mim_card.value("cjsw") * (width + length))
        delta = celsius - self.mim_card.value("tnom")
        value *= 1 + self.mim_card.value("tc1") * delta + self.mim_card.value("tc2") * delta ** 2
        return value * parameters.get("m", 1.0)

    def transistor(self, device, parameters, terminal, supply, celsius):
        """JUNCAP2 and PSP overlap capacitance of one terminal, gate off and bulk at its rail."""
        if parameters.get("ng", 1.0) != 1.0:
            raise CheckError(f"{device} with ng={parameters['ng']:g} at X or B is not handled")
        instance = Parameters({"w": parameters["w"], "l": parameters["l"], "ng": 1.0, "rfmode": 0.0,
                               "pre_layout": parameters.get("pre_layout", 1.0), "trise": 0.0}, parent=self.globals)
        card = Card(self.cards[self.psp[device]], instance)
        if card.get("swjuncap") != 3 or card.get("swjunasym") != 0 or card.get("swgeo") != 1:
            raise CheckError(f"{card.origin}: only swjuncap 3, swjunasym 0 and swgeo 1 are handled")
        width = parameters["w"]
        area = parameters.get("ad" if terminal == "d" else "as", 0.0)
        perimeter = parameters.get("pd" if terminal == "d" else "ps", 0.0)
        if area <= 0 or perimeter <= 0:
            raise CheckError(f"{device} at X or B carries no drawn drain geometry")

        # Take PSP's effective widths, which the oxide-definition variation and wot move
        inverse_length = 1e-6 / parameters["l"]
        inverse_width = 1e-6 / width
        variation = (card.get("wvaro", 0.0) * (1 + card.get("wvarl", 0.0) * inverse_length)
                     * (1 + card.get("wvarw", 0.0) * inverse_width))
        edge_width = width + variation - 2 * card.get("wot", 0.0)
        overlap_width = edge_width + card.get("dwq", 0.0)
        charge_width = width + variation + card.get("dwq", 0.0)

        # Scale the built-in voltages and zero-bias capacitances to the device temperature
        device_kelvin = celsius + KELVIN + card.get("dta", 0.0)
        reference_kelvin = card.get("trj", 21.0) + KELVIN
        ratio = device_kelvin / reference_kelvin
        thermal = BOLTZMANN / CHARGE * device_kelvin
        reference_thermal = BOLTZMANN / CHARGE * reference_kelvin

        def gap_shift(kelvin):
            return -(7.02e-4 * kelvin * kelvin) / (1108.0 + kelvin)

        # Add bottom, STI edge and gate edge at a reverse bias of vcm
        reverse = supply / 2
        geometry = {"bot": area, "sti": max(perimeter - edge_width, 0.0), "gat": edge_width}
        junction = 0.0
        for part, size in geometry.items():
            zero_bias = card.get(f"cjor{part}")
            built_in = card.get(f"vbir{part}")
            grading = card.get(f"p{part}")
            gap = card.get(f"phig{part}")
            factor = ratio ** 1.5 * math.exp(0.5 * ((gap + gap_shift(reference_kelvin)) / reference_thermal
                                                    - (gap + gap_shift(device_kelvin)) / thermal))
            unlimited = built_in * ratio - 2 * thermal * math.log(factor)
            potential = unlimited + thermal * math.log(1 + math.exp((0.05 - unlimited) / thermal))
            capacitance = zero_bias * (built_in / potential) ** grading
            junction += size * capacitance * (1 + reverse / potential) ** -grading

        # Deplete the gate overlap at vgd = -vcm with PSP's overlap surface potential
        oxide = EPSILON_0 * card.get("epsroxo", 3.9)
        full = oxide * overlap_width * card.get("lov") / card.get("toxovo")
        body = math.sqrt(2 * CHARGE * card.get("novo") * EPSILON_SI / thermal) / (oxide / card.get("toxovo"))
        spread = 3.1 * body + 8.5
        inverse = 1 / body
        if inverse < 0.06:
            shape = 64 * inverse
        elif inverse <= 0.45:
            shape = 22 * inverse + 3
        elif inverse <= 1.6:
            shape = -7.2 * inverse + 15.5
        else:
            shape = body
        gate = reverse / thermal
        smooth = 0.5 * (gate + math.sqrt(gate * gate + spread * spread))
        smooth_slope = 0.5 * (1 + gate / math.sqrt(gate * gate + spread * spread))
        slope = smooth_slope * (-1 + body / (2 * math.sqrt(smooth + body * body / 4 + shape)))
        fringe = card.get("cfrw") * charge_width / 1e-6
        overlap = full * (1 + slope) + fringe
        multiplier = parameters.get("m", 1.0)
        return {"junction": junction * multiplier, "overlap": overlap * multiplier}


def open_kit(name, corner_name, pdk_root):
    if name not in CORNERS:
        raise CheckError(f"unknown kit '{name}' (kits: {', '.join(CORNERS)})")
    if corner_name not in CORNERS[name]:
        raise CheckError(f"unknown corner '{corner_name}' (corners: {', '.join(CORNERS[name])})")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise CheckError(f"{name} is not installed under {pdk_root}")
    corner = CORNERS[name][corner_name]
    return (Sky130 if name == "sky130A" else Sg13g2)(root, corner), corner


# Capacitance at X and B

def build_network(netlist, kit, corner):
    """Capacitance of every net pair that holds X or B, and what it is made of."""
    nets = merge_nets(netlist)
    top, bridge, plates = locate_nodes(nets)
    floating = (top, bridge)
    couplings = {}
    parts = {"wiring": {top: 0.0, bridge: 0.0}, "mim": {top: 0.0, bridge: 0.0},
             "switch": {top: 0.0, bridge: 0.0}}

    def add(first, second, value, part):
        first, second = nets.find(first), nets.find(second)
        if first == second or (first not in floating and second not in floating):
            return
        key = (first, second) if first <= second else (second, first)
        couplings[key] = couplings.get(key, 0.0) + value
        for node in (first, second):
            if node in floating:
                parts[part][node] += value

    for first, second, value in netlist.capacitors:
        add(first, second, value, "wiring")

    mim = MIM_DEVICES[kit.name]
    pattern = TRANSISTOR_PATTERN[kit.name]
    counts = {"mim": 0, "switch": 0}
    for device in netlist.devices:
        roots = [nets.find(node) for node in device["nodes"]]
        on_floating = any(root in floating for root in roots)
        if device["model"] == mim:
            if len(roots) != 2:
                raise CheckError(f"{device['where']}: {mim} with {len(roots)} terminals")
            if on_floating:
                value = kit.mim(device["parameters"], corner["celsius"])
                add(device["nodes"][0], device["nodes"][1], value, "mim")
                counts["mim"] += 1
            continue
        match = pattern.match(device["model"])
        if not match:
            raise CheckError(f"{device['where']}: device {device['model']} is not known on {kit.name}")
        if len(roots) != 4:
            raise CheckError(f"{device['where']}: {device['model']} with {len(roots)} terminals")
        if not on_floating:
            continue
        for key in ("w", "l"):
            if key not in device["parameters"]:
                raise CheckError(f"{device['where']}: {device['model']} without {key}")
        drain, gate, source, bulk = roots
        if gate in floating or bulk in floating:
            raise CheckError(f"{device['where']}: a gate or bulk on X or B is not handled")
        rail = "vss" if match.group(1) == "n" else "vdd"
        if bulk != nets.find(rail) and not (rail == "vss" and bulk == nets.find("0")):
            raise CheckError(f"{device['where']}: {device['model']} bulk is not on {rail}")
        for terminal, node, other in (("d", drain, gate), ("s", source, gate)):
            if node in floating:
                value = kit.transistor(device["model"], device["parameters"], terminal,
                                       corner["supply"], corner["celsius"])
                add(node, bulk, value["junction"], "switch")
                add(node, other, value["overlap"], "switch")
        counts["switch"] += 1
    if counts["mim"] == 0:
        raise CheckError(f"no {mim} device touches X or B")
    return nets, top, bridge, plates, couplings, parts, counts


def solve(couplings, top, bridge, plates):
    """Weights of every plate at X and B with X and B floating and every other net held."""
    floating = [top, bridge]
    index = {node: position for position, node in enumerate(floating)}
    matrix = np.zeros((2, 2))
    driven = {}
    for (first, second), value in couplings.items():
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node], index[node]] += value
                if other in index:
                    matrix[index[node], index[other]] -= value
                else:
                    driven.setdefault(other, np.zeros(2))[index[node]] += value
    if matrix[0, 0] <= 0 or matrix[1, 1] <= 0:
        raise CheckError("X or B has no capacitance")
    inverse = np.linalg.inv(matrix)
    weights = {}
    for bit, plate in plates.items():
        coupling = driven.get(plate, np.zeros(2))
        weights[bit] = inverse @ coupling
    return weights


def figures_from(weights):
    """The bench's figures, in its own definitions, from the X and B response to each plate."""
    msb_x = sum(weights[bit][0] for bit in MSB_BITS)
    msb_b = sum(weights[bit][1] for bit in MSB_BITS)
    lsb_x = sum(weights[bit][0] for bit in LSB_BITS)
    lsb_b = sum(weights[bit][1] for bit in LSB_BITS)
    if min(msb_x, lsb_x, lsb_b) <= 0:
        raise CheckError("a bottom-plate array does not couple to X or B")
    forward = msb_b / msb_x
    backward = lsb_x / lsb_b
    load = 31 / lsb_b / (1 + forward * (1 - backward) / (1 - forward))
    figures = {f"weight_{bit}": weights[bit][0] for bit in BITS}
    figures["margin"] = 32 * (lsb_x / 31) / (msb_x / 63)
    figures["cpb_ratio"] = load / 32 - 1
    figures["alpha"] = 31 / 32 * forward / (1 - forward) * load
    return figures


# Bench figures

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path, names, every_line):
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    found = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                if every_line:
                    raise CheckError(f"{path}:{number}: cannot parse '{line[:80]}'")
                continue
            name = match.group(1)
            if not every_line and name not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CheckError(f"{path}:{number}: {name} is '{match.group(2)}', not a number")
            if not math.isfinite(value):
                raise CheckError(f"{path}:{number}: {name} is {match.group(2)}")
            if every_line and name in found:
                raise CheckError(f"{path}:{number}: {name} appears twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def check_run_deck(folder, kit_name, corner):
    """Check the corner of the run's own deck, where the folder holds one."""
    deck = folder / "run.sp"
    if not deck.is_file():
        return
    text = deck.read_text(errors="replace")
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temperature or not supply:
        raise CheckError(f"{deck} gives no .temp or vdd")
    try:
        celsius, volts = parse_number(temperature.group(1)), parse_number(supply.group(1))
    except ValueError as error:
        raise CheckError(f"{deck}: {error}")
    if abs(celsius - corner["celsius"]) > 1e-6 or abs(volts - corner["supply"]) > 1e-6:
        raise CheckError(f"{deck} runs at {temperature.group(1)} C and {supply.group(1)} V, "
                         f"not at this corner's {corner['celsius']} C and {corner['supply']} V")
    if kit_name == "sky130A":
        expected = [f"parameters_cap_{corner['cap']}.spice", f"parameters_fet_{corner['fet']}.spice"]
    else:
        expected = [f"cornerCAP.lib {corner['cap']}", f"cornerMOSlv.lib {corner['fet']}"]
    for model in expected:
        if model not in text:
            raise CheckError(f"{deck} does not use {model}")


# Comparison

def compare(numpy_figures, bench_figures):
    rows = []
    for name, value in numpy_figures.items():
        bench = bench_figures[name]
        if name == "cpb_ratio":
            deviation = value - bench
            tolerance = CPB_TOLERANCE
            shown = f"{deviation:+.5f}"
            limit = f"{tolerance:.4f}"
        else:
            if bench == 0:
                raise CheckError(f"the bench's {name} is zero")
            deviation = value / bench - 1
            tolerance = WEIGHT_TOLERANCE if name.startswith("weight_") else RATIO_TOLERANCE
            shown = f"{100 * deviation:+.3f}%"
            limit = f"{100 * tolerance:.1f}%"
        rows.append((name, value, bench, deviation, tolerance, shown, limit))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(prog="dac_weights.py", description="Cross-check the bridge DAC weights of the linearity bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, help="extracted bridge_dac netlist")
    parser.add_argument("--run", required=True, help="linearity run folder with weights.txt and run.log")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(arguments)

    kit, corner = open_kit(options.kit, options.corner, options.pdk_root)
    folder = Path(options.run)
    if not folder.is_dir():
        raise CheckError(f"run folder {folder} does not exist")
    check_run_deck(folder, options.kit, corner)

    # Read the bench's figures before the longer netlist work
    names = [f"weight_{bit}" for bit in BITS]
    bench = read_figures(folder / "weights.txt", names, every_line=True)
    bench.update(read_figures(folder / "run.log", ["margin", "cpb_ratio", "alpha"], every_line=False))

    say(f"reading {options.netlist}")
    netlist = read_netlist(options.netlist)
    say(f"{len(netlist.capacitors)} capacitors, {len(netlist.resistors)} resistors, {len(netlist.devices)} devices")
    nets, top, bridge, plates, couplings, parts, counts = build_network(netlist, kit, corner)
    say(f"{options.kit} {options.corner}: {counts['mim']} MIM devices and {counts['switch']} transistors on X and B")
    for node, label in ((top, "X"), (bridge, "B")):
        say(f"at {label}: MIM {parts['mim'][node] * 1e15:.2f} fF, wiring {parts['wiring'][node] * 1e15:.2f} fF, "
            f"switches {parts['switch'][node] * 1e15:.2f} fF")

    weights = solve(couplings, top, bridge, plates)
    figures = figures_from(weights)
    rows = compare(figures, bench)

    # Print the table and the verdict
    print(f"{'figure':<11} {'numpy':>12} {'bench':>12} {'deviation':>10} {'tolerance':>9}")
    failed = []
    for name, value, bench_value, deviation, tolerance, shown, limit in rows:
        flag = "" if abs(deviation) <= tolerance else "  out"
        if flag:
            failed.append(name)
        print(f"{name:<11} {value:12.5e} {bench_value:12.5e} {shown:>10} {limit:>9}{flag}")
    worst = max(rows, key=lambda row: abs(row[3]) / row[4])
    if failed:
        print(f"verdict: FAIL, {', '.join(failed)} outside tolerance ({options.kit} {options.corner})")
        return 1
    print(f"verdict: pass, every figure inside its tolerance, closest {worst[0]} at "
          f"{abs(worst[3]) / worst[4]:.2f} of it ({options.kit} {options.corner})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CheckError, OSError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        print("verdict: FAIL", file=sys.stderr)
        sys.exit(1)
