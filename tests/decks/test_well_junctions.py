"""Well junctions in the decks that the sign-off simulated"""
import ast
import contextlib
import os
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "junctions"
# `signoff run` keeps each run's deck as PART/spec/BENCH/RUN/run.sp, beside the cells it
# simulated (cells.spice); point PB_SIGNOFF_RUNS elsewhere to read the runs of `signoff sim --out`
RUNS = Path(os.environ.get("PB_SIGNOFF_RUNS", ROOT / "build" / "signoff"))
PARTS = {"pocketbuffer": 1, "pocketbuffer_x4": 4}
WELL_FILES = {"pb_input_wells": ROOT / "build" / "pb_input_wells.sp",
              "pb_cmfb_wells": ROOT / "build" / "pb_cmfb_wells.sp"}
JUNCTION = "pb_nwell"

# dot commands that place nothing
QUIET = {".param", ".params", ".model", ".option", ".options", ".temp", ".global", ".func", ".csparam",
         ".save", ".ic", ".nodeset", ".meas", ".measure", ".tran", ".ac", ".dc", ".op", ".noise", ".print",
         ".plot", ".probe", ".width", ".title"}
CONDITIONS = {".if", ".elseif", ".else", ".endif"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class DeckError(Exception):
    pass


# Print progress past pytest's capture, so that `make check` shows it while the test runs
terminal = [contextlib.nullcontext]


@pytest.fixture(autouse=True)
def uncaptured(capsys):
    terminal[0] = capsys.disabled
    yield
    terminal[0] = contextlib.nullcontext


def say(text):
    with terminal[0]():
        print(f"well_junctions: {text}", flush=True)


def strip_comment(text):
    for marker in (";", " $ ", "\t$ ", " //"):
        if marker in text:
            text = text[:text.index(marker)]
    return text.strip()


def logical_lines(path, title):
    """(origin, text) of each line of a file, continuations joined, comments and control blocks left out."""
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    lines = []
    control = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if title and number == 1:
            continue
        if control:
            control = not text.lower().startswith(".endc")
            continue
        if not text or text.startswith("*"):
            continue
        text = strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise DeckError(f"{path}:{number}: continuation with no line before it")
            origin, previous = lines[-1]
            lines[-1] = (origin, previous + " " + text[1:].strip())
        elif text.lower().startswith(".control"):
            control = True
        elif text.lower() == ".end":
            break
        else:
            lines.append((f"{path}:{number}", text))
    if control:
        raise DeckError(f"{path}: a .control block has no .endc")
    return lines


def tokens(text):
    """Words of a line, with name = value and braced expressions kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, depth, word = [], 0, ""
    for char in text:
        depth += {"{": 1, "}": -1}.get(char, 0)
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def resolve(name, origin, folders):
    name = name.strip("'\"")
    for folder in folders:
        path = (folder / name) if not Path(name).is_absolute() else Path(name)
        if path.is_file():
            return path
    raise DeckError(f"{origin}: included file {name} not found")


def kit_subcircuits(path, section, origin, seen=None):
    """Names of the subcircuits in a section of a kit library and in the files that it includes.

    Only names are read, since the kit's libraries hold no junction of the project's and
    their conditions depend on instance parameters.
    """
    seen = set() if seen is None else seen
    names = set()
    inside = section is None
    for line_origin, text in logical_lines(path, title=False):
        words = text.split()
        words[0] = words[0].lower()
        if section is not None and [w.lower() for w in words[:2]] == [".lib", section]:
            inside = True
        elif section is not None and words[:1] == [".endl"]:
            if inside:
                return names
        elif not inside:
            continue
        elif words[0] in (".include", ".inc") and len(words) == 2:
            nested = resolve(words[1], line_origin, [path.parent])
            if nested not in seen:
                seen.add(nested)
                names |= kit_subcircuits(nested, None, line_origin, seen)
        elif words[0] == ".lib" and len(words) == 3:
            names |= kit_subcircuits(resolve(words[1], line_origin, [path.parent]), words[2].lower(),
                                     line_origin, seen)
        elif words[0] == ".subckt":
            names.add(words[1].lower())
    if section is not None:
        raise DeckError(f"{origin}: {path} has no section {section}")
    return names


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text)
    if not match:
        return None
    unit = next((s for s in sorted(SUFFIXES, key=len, reverse=True) if match.group(2).startswith(s)), None)
    return float(match.group(1)) * (SUFFIXES[unit] if unit else 1.0)


ALLOWED = (ast.Expression, ast.BoolOp, ast.And, ast.Or, ast.UnaryOp, ast.Not, ast.USub, ast.UAdd, ast.BinOp,
           ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Compare, ast.Eq, ast.NotEq, ast.Lt, ast.LtE, ast.Gt, ast.GtE,
           ast.Constant, ast.Name, ast.Load)


def condition(text, parameters, origin):
    """Truth of an .if or .elseif condition over the global parameters."""
    expression = text.split(None, 1)[1] if " " in text else ""
    python = re.sub(r"!(?!=)", " not ", expression.replace("&&", " and ").replace("||", " or "))
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise DeckError(f"{origin}: condition {expression} is not understood") from error
    values = {}
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED) or isinstance(node, ast.Constant) and isinstance(node.value, str):
            raise DeckError(f"{origin}: condition {expression} is not understood")
        if isinstance(node, ast.Name):
            if parameters.get(node.id) is None:
                raise DeckError(f"{origin}: condition {expression} needs parameter {node.id}, which has no number")
            values[node.id] = parameters[node.id]
    return bool(eval(compile(tree, origin, "eval"), {"__builtins__": {}}, values))


class Netlist:
    """A deck as ngspice reads it: includes spliced in, conditions taken, subcircuits by name."""

    def __init__(self, deck, title=True):
        self.deck = Path(deck)
        self.files = [self.deck]
        self.kit = set()
        self.subcircuits = {}
        self.top = []
        lines = self.splice(logical_lines(self.deck, title), self.deck)
        self.parameters = self.global_parameters(lines)
        self.build(lines)

    def splice(self, lines, path):
        out = []
        for origin, text in lines:
            words = text.split()
            words[0] = words[0].lower()
            if words[0] in (".include", ".inc"):
                if len(words) != 2:
                    raise DeckError(f"{origin}: unparsed line: {text}")
                included = resolve(words[1], origin, [path.parent, self.deck.parent])
                say(f"reading {included}")
                self.files.append(included)
                out += self.splice(logical_lines(included, title=False), included)
            elif words[0] == ".lib":
                if len(words) != 3:
                    raise DeckError(f"{origin}: unparsed line: {text}")
                library = resolve(words[1], origin, [path.parent, self.deck.parent])
                self.kit |= kit_subcircuits(library, words[2].lower(), origin)
            else:
                out.append((origin, text.lower()))
        return out

    @staticmethod
    def global_parameters(lines):
        # ngspice takes the last value of a parameter given twice, wherever the conditions use it
        parameters = {}
        depth = 0
        for _, text in lines:
            words = tokens(text)
            if words[0] == ".subckt":
                depth += 1
            elif words[0] == ".ends":
                depth -= 1
            elif depth == 0 and words[0] in (".param", ".params"):
                for word in words[1:]:
                    name, _, value = word.partition("=")
                    parameters[name] = number(value)
        return parameters

    def build(self, lines):
        body = self.top
        name = None
        # each open condition: (this branch taken, a branch already taken)
        stack = []
        for origin, text in lines:
            words = tokens(text)
            head = words[0]
            if head in CONDITIONS:
                if head == ".if":
                    taken = all(t for t, _ in stack) and condition(text, self.parameters, origin)
                    stack.append((taken, taken))
                elif not stack:
                    raise DeckError(f"{origin}: {head} with no .if")
                elif head == ".elseif":
                    _, done = stack.pop()
                    taken = not done and all(t for t, _ in stack) and condition(text, self.parameters, origin)
                    stack.append((taken, done or taken))
                elif head == ".else":
                    _, done = stack.pop()
                    stack.append((not done and all(t for t, _ in stack), True))
                else:
                    stack.pop()
                continue
            if not all(t for t, _ in stack):
                continue
            if head == ".subckt":
                if name is not None:
                    raise DeckError(f"{origin}: unparsed line: a subcircuit inside {name}")
                if len(words) < 2:
                    raise DeckError(f"{origin}: unparsed line: {text}")
                name = words[1]
                body = []
                if name in self.subcircuits:
                    # ngspice keeps the first definition, and the sign-off includes the cells first
                    say(f"{origin}: {name} defined again, the first definition stands")
                else:
                    self.subcircuits[name] = body
            elif head == ".ends":
                if name is None:
                    raise DeckError(f"{origin}: .ends with no .subckt")
                name = None
                body = self.top
            elif head in QUIET:
                continue
            elif head[0].isalpha():
                body.append((origin, words))
            else:
                raise DeckError(f"{origin}: unparsed line: {text}")
        if name is not None:
            raise DeckError(f"{self.deck}: subcircuit {name} has no .ends")
        if stack:
            raise DeckError(f"{self.deck}: an .if has no .endif")

    def instances(self, body):
        """(origin, instance, subcircuit) of each X line of a body."""
        for origin, words in body:
            if words[0][0] != "x":
                continue
            names = [w for w in words[1:] if "=" not in w and w != "params:" and not w.startswith("{")]
            if len(names) < 2:
                raise DeckError(f"{origin}: unparsed line: {' '.join(words)}")
            yield origin, words[0], names[-1]

    def holders(self, cell=JUNCTION):
        """Instances of cell that the simulation holds, counted by the subcircuit that holds each."""
        if cell not in self.subcircuits and cell not in self.kit:
            raise DeckError(f"{self.deck}: {cell} is never defined")
        found = {}

        def walk(name, body, path):
            if name in found:
                return found[name]
            if name in path:
                raise DeckError(f"{self.deck}: {name} instantiates itself")
            counts = Counter()
            for origin, _, target in self.instances(body):
                if target == cell:
                    counts[name] += 1
                elif target in self.subcircuits:
                    counts += walk(target, self.subcircuits[target], path | {name})
                elif target not in self.kit:
                    raise DeckError(f"{origin}: no subcircuit {target}")
            found[name] = counts
            return counts

        return walk("(top level)", self.top, frozenset())


def count_junctions(deck):
    netlist = Netlist(deck)
    holders = netlist.holders()
    say(f"{deck}: {len(netlist.files)} files, {len(netlist.subcircuits)} subcircuits, "
        f"{len(netlist.kit)} from the kit")
    for holder, count in sorted(holders.items()):
        say(f"  {count} {JUNCTION} in {holder}")
    return sum(holders.values())


def drawn_wells():
    counts = {}
    for cell, path in WELL_FILES.items():
        netlist = Netlist(path, title=False)
        if cell not in netlist.subcircuits:
            raise DeckError(f"{path}: no subcircuit {cell}")
        counts[cell] = sum(1 for *_, target in netlist.instances(netlist.subcircuits[cell]) if target == JUNCTION)
        say(f"{path}: {counts[cell]} wells in {cell}")
    return counts


def part_deck(part):
    decks = sorted((RUNS / part / "spec").glob("*/*/run.sp"))
    if not decks:
        raise DeckError(f"no deck under {RUNS / part / 'spec'}; run signoff run signoff/{part}.toml first")
    say(f"{part}: {len(decks)} decks, reading {decks[0]}")
    return decks[0]


# the sign-off's decks
@pytest.mark.parametrize("part", sorted(PARTS))
def test_deck_holds_every_drawn_well(part):
    channels = PARTS[part]
    wells = drawn_wells()
    expected = sum(wells.values()) * channels
    found = count_junctions(part_deck(part))
    say(f"{part}: {found} junctions simulated, {expected} expected "
        f"({' + '.join(str(n) for n in wells.values())} wells x {channels} channels)")
    assert found == expected


# known answers
def test_case_deck_count():
    assert count_junctions(CASES / "deck.sp") == 5


def test_case_missing_include_fails():
    with pytest.raises(DeckError, match="absent.sp not found"):
        count_junctions(CASES / "missing.sp")


def test_case_unparsed_line_fails():
    with pytest.raises(DeckError, match="unparsed line"):
        count_junctions(CASES / "unparsed.sp")


def test_case_conditions():
    parameters = {"wires": 1.0, "scale": 0.5}
    assert condition(".if (wires == 1)", parameters, "case")
    assert not condition(".if (wires == 1 && scale > 1)", parameters, "case")
    assert condition(".if (!(scale > 1))", parameters, "case")
    with pytest.raises(DeckError, match="needs parameter other"):
        condition(".if (other)", parameters, "case")
