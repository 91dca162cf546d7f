"""Kit transistors written once per device and size, with their model cards at global scope.

The kit's transistor subcircuits hold their binned cards, whose expressions use the instance's
parameters, so ngspice expands a copy of the cards for every instance. One card per size serves
every instance only while mismatch is off.
"""

import ast
import math
import os
import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
NAME = re.compile(r"(?<![\w.])([a-z_]\w*)(?!\w)", re.I)
ASSIGNMENT = re.compile(r"\s*([a-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)", re.I)
SWITCH = re.compile(r"\bmc_mm_switch\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)", re.I)
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log, "ln": math.log, "min": min, "max": max,
             "pow": math.pow}
# a size on a shared bin edge goes to the bin that starts there, as ngspice 45 bins it
EDGE = 1e-9


class ModelError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (650000u is 0.65), or None."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        return None
    value = float(found[1])
    return value * SUFFIXES[found[2].lower()] if found[2] else value


def logical_lines(text):
    """Lines with continuations joined and comment lines dropped, also between continuations."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a continuation line opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def header_lines(path, depth=0):
    """Logical lines of a model header with its .include files read in place."""
    path = Path(path)
    if depth > 20:
        raise ModelError(f"{path}: includes nest more than 20 deep")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    lines = []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise ModelError(f"{path}: an .include without a file")
            lines += header_lines(Path(name) if os.path.isabs(name) else path.parent / name, depth + 1)
        elif word == ".lib":
            raise ModelError(f"{path}: .lib sections are not followed, include the corner's files instead")
        else:
            lines.append(line)
    return lines


def assignments(text, where):
    """name = value pairs of a parameter list, in order; names in lower case."""
    pairs, position = [], 0
    for found in ASSIGNMENT.finditer(text):
        if text[position:found.start()].strip():
            break
        pairs.append((found[1].lower(), found[2]))
        position = found.end()
    if text[position:].strip():
        raise ModelError(f"{where}: cannot read parameters at {text[position:].strip()[:40]!r}")
    return pairs


def split_parameters(line):
    """The words of a line before its first name = value, and the rest."""
    found = re.search(r"\s[a-z_]\w*\s*=", line, re.I)
    if not found:
        return line.split(), ""
    return line[:found.start()].split(), line[found.start():]


class Header:
    """The mismatch switch, option scale and top-level subcircuits of a model header."""

    def __init__(self, path):
        self.path = Path(path)
        self.switch, self.scale, self.subckts = [], [], {}
        stack = []
        for line in header_lines(self.path):
            word = line.split()[0].lower()
            if word == ".subckt":
                stack.append((line.split()[1].lower(), [line]))
            elif stack:
                stack[-1][1].append(line)
                if word == ".ends":
                    name, lines = stack.pop()
                    if stack:
                        stack[-1][1].extend(lines)
                    else:
                        self.subckts.setdefault(name, []).append(lines[:-1])
            elif word == ".ends":
                raise ModelError(f"{self.path}: .ends outside a subcircuit")
            elif word == ".param":
                self.switch += SWITCH.findall(line)
            elif word in (".option", ".options"):
                self.scale += [number(value) for value in re.findall(r"\bscale\s*=\s*(\S+)", line, re.I)]
        if stack:
            raise ModelError(f"{self.path}: subcircuit {stack[-1][0]} has no .ends")

    def mismatch_off(self):
        if not self.switch:
            raise ModelError(f"{self.path}: no MC_MM_SWITCH; mismatch must be set off")
        if any(number(value.strip("{}'")) != 0 for value in self.switch):
            raise ModelError(f"{self.path}: MC_MM_SWITCH = {', '.join(self.switch)}; mismatch must be off")

    def option_scale(self):
        if any(value is None for value in self.scale) or len(set(self.scale)) > 1:
            raise ModelError(f"{self.path}: option scale is {self.scale}")
        return self.scale[0] if self.scale else 1.0

    def device(self, name):
        found = self.subckts.get(name.lower(), [])
        if len(found) != 1:
            raise ModelError(f"{self.path}: {len(found)} definitions of {name}")
        return Device(found[0])

    def is_transistor(self, name):
        found = self.subckts.get(name.lower(), [])
        return any(line[0] in "mM" for lines in found for line in lines[1:])


class Device:
    """A kit transistor: one M element on binned or plain model cards, and its parameters."""

    def __init__(self, lines):
        words, rest = split_parameters(lines[0])
        self.name, self.ports = words[1], words[2:]
        self.defaults = dict(assignments(rest, self.name))
        elements, self.cards = [], {}
        for line in lines[1:]:
            word = line.split()[0].lower()
            if word == ".param":
                self.defaults.update(assignments(line[len(word):], self.name))
            elif word == ".model":
                words = line.split(None, 3)
                if len(words) < 3:
                    raise ModelError(f"{self.name}: a model card without a type")
                text = words[3].strip() if len(words) > 3 else ""
                if text.startswith("(") and text.endswith(")"):
                    text = text[1:-1]
                self.cards[words[1].lower()] = (words[1], words[2], assignments(text, words[1]))
            elif word[0] == "m":
                elements.append(line)
            else:
                raise ModelError(f"{self.name}: {line.split()[0]} is neither a parameter, a model nor its transistor")
        if len(elements) != 1:
            raise ModelError(f"{self.name} holds {len(elements)} transistors")
        words, rest = split_parameters(elements[0])
        if len(words) != len(self.ports) + 2:
            raise ModelError(f"{self.name}: its transistor has {len(words) - 2} nodes for {len(self.ports)} ports")
        self.element, self.nodes, self.model = words[0], words[1:-1], words[-1]
        self.element_parameters = assignments(rest, self.name)

    def resolver(self, given):
        """For an instance's parameters, the device's parameters (each a number, or an expression of
        global names) and a function that writes a value of the device with them put in."""
        unknown = sorted(set(given) - set(self.defaults))
        if unknown:
            raise ModelError(f"{self.name} has no parameter {', '.join(unknown)}")
        texts = dict(self.defaults, **{name: repr(float(value)) for name, value in given.items()})
        done, busy = {}, set()

        def resolve(name):
            if name not in done:
                if name in busy:
                    raise ModelError(f"{self.name}: parameter {name} depends on itself")
                busy.add(name)
                text = texts[name]
                filled = NAME.sub(put, text[1:-1] if text[:1] in "{'" else text)
                numeric = evaluate(filled)
                done[name] = numeric if numeric is not None else filled
                busy.discard(name)
            return done[name]

        def put(match):
            if match[1].lower() not in texts:
                return match[0]
            found = resolve(match[1].lower())
            return f"({found})" if isinstance(found, str) or found < 0 else repr(found)

        def render(text):
            if text[:1] in "{'":
                body = text[1:-1]
            elif text.lower() in texts:
                body = text
            else:
                return text
            if not any(name.lower() in texts for name in NAME.findall(body)):
                return text
            filled = NAME.sub(put, body)
            numeric = evaluate(filled)
            return repr(numeric) if numeric is not None else "{" + filled + "}"

        return resolve, render

    def bin(self, length, width, fingers, scale):
        """Name of the card that holds the size, and the card."""
        base = self.model.lower()
        if base in self.cards:
            return self.cards[base]
        bins = [card for name, card in self.cards.items() if re.fullmatch(re.escape(base) + r"\.\d+", name)]
        if not bins:
            raise ModelError(f"{self.name} has no card {self.model} and no bins of it")

        def holding(width):
            held = []
            for card in bins:
                edges = dict(card[2])
                limits = [number(edges.get(key, "")) for key in ("lmin", "lmax", "wmin", "wmax")]
                if None in limits:
                    raise ModelError(f"{card[0]}: its bin edges are not plain numbers")
                if all(low * (1 - EDGE) <= size < high * (1 - EDGE)
                       for size, low, high in ((length * scale, *limits[:2]), (width * scale, *limits[2:]))):
                    held.append(card)
            return held

        held = holding(width)
        # ngspice may bin on the width of one finger; refuse a size whose bin depends on it
        if fingers != 1 and holding(width / fingers) != held:
            raise ModelError(f"{self.name}: l {length:g} w {width:g} nf {fingers:g} falls in a different bin per finger")
        if len(held) != 1:
            raise ModelError(f"{self.name}: l {length:g} w {width:g} lies in {len(held)} bins")
        return held[0]


def evaluate(text):
    """Value of an expression of numbers and functions alone, or None."""
    python = NUMBER.sub(lambda found: repr(number(found[0])), text).replace("^", "**")
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        return None
    for node in ast.walk(tree):
        if isinstance(node, ast.Name) and node.id not in FUNCTIONS:
            return None
        if not isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Constant, ast.Name, ast.Load,
                                 ast.operator, ast.unaryop)):
            return None
    try:
        value = eval(compile(tree, "<expression>", "eval"), {"__builtins__": {}}, FUNCTIONS)
    except (ArithmeticError, ValueError, TypeError):
        return None
    return float(value) if isinstance(value, (int, float)) and math.isfinite(value) else None


def size_name(device, given):
    words = [f"{name}{float(value):.12g}" for name, value in sorted(given.items())]
    return (device + "__" + "_".join(words)).replace(".", "p").replace("-", "m").replace("+", "")


def wrapped(head, pairs, width=5):
    words = [f"{name} = {value}" for name, value in pairs]
    return [head] + ["+ " + " ".join(words[index:index + width]) for index in range(0, len(words), width)]


class SizedModels:
    """Per-size subcircuits and model cards for the transistors of a header."""

    def __init__(self, header_path):
        self.header = Header(header_path)
        self.header.mismatch_off()
        self.scale = self.header.option_scale()
        self.devices, self.sizes = {}, {}

    def is_transistor(self, name):
        return self.header.is_transistor(name)

    def device(self, name):
        if name.lower() not in self.devices:
            self.devices[name.lower()] = self.header.device(name)
        return self.devices[name.lower()]

    def place(self, device, given):
        """Name of the subcircuit of device at the size given (parameter name to number)."""
        kit = self.device(device)
        given = {name.lower(): float(value) for name, value in given.items()}
        name = size_name(kit.name, given)
        if name.lower() in self.sizes:
            if self.sizes[name.lower()][1] != given:
                raise ModelError(f"two sizes of {kit.name} share the name {name}")
            return name
        resolve, render = kit.resolver(given)
        sizes = {}
        for parameter in ("l", "w", "nf"):
            if parameter not in kit.defaults:
                raise ModelError(f"{kit.name} has no parameter {parameter}")
            sizes[parameter] = resolve(parameter)
            if isinstance(sizes[parameter], str):
                raise ModelError(f"{kit.name}: {parameter} is not a number ({sizes[parameter]})")
        card_name, kind, card = kit.bin(sizes["l"], sizes["w"], sizes["nf"], self.scale)
        model = f"{name}__model"
        lines = [f".subckt {name} {' '.join(kit.ports)}"]
        lines += wrapped(f"{kit.element} {' '.join(kit.nodes)} {model}",
                         [(parameter, render(text)) for parameter, text in kit.element_parameters], 6)
        lines += [f".ends {name}"]
        lines += wrapped(f".model {model}{card_name[len(kit.model):]} {kind}",
                         [(parameter, render(text)) for parameter, text in card])
        self.sizes[name.lower()] = (lines, given)
        return name

    def text(self):
        return "\n".join(line for lines, _ in self.sizes.values() for line in lines) + "\n"


def sized_cells(library, cells, models, suffix="__sized"):
    """The kit cells named, under name + suffix, with each transistor on its per-size subcircuit.

    Other kit devices (the tie cells' resistors) stay on the kit's own subcircuits. Returns the
    text of the cells.
    """
    found, keep = {}, None
    for line in logical_lines(library):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] in cells:
            keep = words[1]
            found[keep] = [f".subckt {keep}{suffix} {' '.join(words[2:])}"]
        elif keep and words[0].lower() == ".ends":
            found[keep].append(f".ends {keep}{suffix}")
            keep = None
        elif keep:
            if words[0][0] in "xX":
                nodes, rest = split_parameters(line)
                device = nodes[-1]
                if models.is_transistor(device):
                    if len(nodes) - 2 != len(models.device(device).ports):
                        raise ModelError(f"{keep} {words[0]} gives {len(nodes) - 2} nodes to {device}")
                    given = {}
                    for name, text in assignments(rest, f"{keep} {words[0]}"):
                        given[name] = number(text)
                        if given[name] is None:
                            raise ModelError(f"{keep} {words[0]}: {name} = {text} is not a number")
                    line = f"{' '.join(nodes[:-1])} {models.place(device, given)}"
                elif device.lower() not in models.header.subckts:
                    raise ModelError(f"{keep} {words[0]} places {device}, which the header does not define")
            found[keep].append(line)
    missing = sorted(set(cells) - set(found))
    if missing:
        raise ModelError(f"the kit defines no {', '.join(missing)}")
    return "\n".join(line for cell in sorted(found) for line in found[cell]) + "\n"
