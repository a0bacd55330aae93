# ------------------------------------------------------------------
# retain/ageing.py   NBTI gate offset on stressed pull-ups
# ------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

NMOS   = "sg13_lv_nmos"
PMOS   = "sg13_lv_pmos"
SHIFT  = 0.025
SUPPLY = "vdd"
HELPER = PMOS + "_nbti"

ARRAY_WORD_LINE = re.compile(r"wl(\d+)$")
ARRAY_BIT_LINE  = re.compile(r"(blb|bl)(\d+)$")
CELL_WORD_LINE  = re.compile(r"wl()$")
CELL_BIT_LINE   = re.compile(r"(blb|bl)()$")

TOKEN   = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")
COMMENT = re.compile(r"(?:(?<=\s)\$|;|//)")


class AgeingError(ValueError):
    pass


def checkerboard(row: int, column: int) -> int:
    return (row + column) % 2


# ==================================================================
# Netlist reader
# ==================================================================

@dataclass
class Token:
    text: str
    line: int
    start: int
    end: int


@dataclass
class Statement:
    tokens: list[Token]
    first: int
    last: int

    @property
    def keyword(self) -> str:
        return self.tokens[0].text.lower()


@dataclass
class Instance:
    statement: Statement
    name: str
    nets: list[str]
    master: Token
    params: list[tuple[str, str]]

    @property
    def model(self) -> str:
        return self.master.text.lower()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    header: Statement
    ends: Statement | None
    body: list[Statement]
    source: "Netlist"

    def instances(self) -> list[Instance]:
        return [parse_instance(s) for s in self.body if s.keyword.startswith("x")]


@dataclass
class Netlist:
    lines: list[str]
    statements: list[Statement] = field(default_factory=list)
    subckts: dict[str, Subckt] = field(default_factory=dict)
    top: list[Statement] = field(default_factory=list)

    @classmethod
    def parse(cls, text: str) -> "Netlist":
        netlist = cls(text.splitlines(keepends=True))
        netlist._read_statements()
        netlist._read_blocks()
        return netlist

    def _read_statements(self) -> None:
        current: Statement | None = None
        for number, raw in enumerate(self.lines):
            stripped = raw.lstrip()
            if not stripped or stripped.startswith("*"):
                continue
            offset = len(raw) - len(stripped)
            body = raw
            cut = COMMENT.search(body, offset)
            if cut:
                body = body[: cut.start()]
            if stripped.startswith("+"):
                if current is None:
                    raise AgeingError(f"line {number + 1}: continuation with nothing to continue")
                tokens = _tokens(body, number, offset + 1)
                current.tokens.extend(tokens)
                current.last = number
                continue
            tokens = _tokens(body, number, offset)
            if not tokens:
                continue
            current = Statement(tokens, number, number)
            self.statements.append(current)

    def _read_blocks(self) -> None:
        stack: list[Subckt] = []
        control = False
        for statement in self.statements:
            keyword = statement.keyword
            if control:
                control = keyword != ".endc"
                continue
            if keyword == ".control":
                control = True
                continue
            if keyword == ".subckt":
                if len(statement.tokens) < 2:
                    raise AgeingError(f"line {statement.first + 1}: .subckt without a name")
                name = statement.tokens[1].text.lower()
                ports = [t.text.lower() for t in _positional(statement.tokens[2:])]
                block = Subckt(name, ports, statement, None, [], self)
                if stack:
                    stack[-1].body.append(statement)
                stack.append(block)
                continue
            if keyword == ".ends":
                if not stack:
                    raise AgeingError(f"line {statement.first + 1}: .ends without .subckt")
                block = stack.pop()
                block.ends = statement
                self.subckts.setdefault(block.name, block)
                if stack:
                    stack[-1].body.append(statement)
                continue
            (stack[-1].body if stack else self.top).append(statement)
        if stack:
            raise AgeingError(f".subckt {stack[-1].name} has no .ends")


def _tokens(text: str, line: int, offset: int) -> list[Token]:
    return [Token(m.group(), line, m.start(), m.end()) for m in TOKEN.finditer(text, offset)]


def _positional(tokens: list[Token]) -> list[Token]:
    positional = []
    index = 0
    while index < len(tokens):
        if tokens[index].text.lower() == "params:":
            break
        if index + 1 < len(tokens) and tokens[index + 1].text == "=":
            break
        positional.append(tokens[index])
        index += 1
    return positional


def parse_instance(statement: Statement) -> Instance:
    tokens = statement.tokens
    positional: list[Token] = []
    params: list[tuple[str, str]] = []
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token.text.lower() == "params:":
            index += 1
            continue
        if index + 1 < len(tokens) and tokens[index + 1].text == "=":
            value = tokens[index + 2].text if index + 2 < len(tokens) else ""
            params.append((token.text.lower(), value))
            index += 3
            continue
        if token.text != "=":
            positional.append(token)
        index += 1
    if len(positional) < 2:
        raise AgeingError(f"line {statement.first + 1}: instance {tokens[0].text} "
                          "has no nets or no subcircuit")
    return Instance(statement, tokens[0].text, [t.text.lower() for t in positional[:-1]],
                    positional[-1], params)


def _include_paths(netlist: Netlist, base: Path) -> list[Path]:
    paths = []
    for statement in netlist.top:
        if statement.keyword in (".include", ".inc") and len(statement.tokens) > 1:
            name = statement.tokens[1].text.strip("'\"")
            path = Path(name)
            paths.append(path if path.is_absolute() else base / path)
    return paths


def _library(netlist: Netlist, base: Path | None, extra: list[Netlist]) -> dict[str, Subckt]:
    """Subcircuits of the netlist, of the extra netlists and of included files, in that order."""
    found = dict(netlist.subckts)
    for other in extra:
        for name, block in other.subckts.items():
            found.setdefault(name, block)
    if base is None:
        return found
    pending = [(path, 1) for path in _include_paths(netlist, base)]
    seen: set[Path] = set()
    while pending:
        path, depth = pending.pop(0)
        path = path.resolve()
        if path in seen or depth > 8 or not path.is_file():
            continue
        seen.add(path)
        included = Netlist.parse(path.read_text(errors="replace"))
        for name, block in included.subckts.items():
            found.setdefault(name, block)
        pending += [(child, depth + 1) for child in _include_paths(included, path.parent)]
    return found


# ==================================================================
# Cell search by connectivity
# ==================================================================

@dataclass
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    instance: Instance
    owner: Instance | None = None
    owner_index: int = -1


def _devices(instances: list[Instance]) -> list[Device]:
    devices = []
    for index, item in enumerate(instances):
        if item.model in (NMOS, PMOS) and len(item.nets) == 4:
            kind = "n" if item.model == NMOS else "p"
            drain, gate, source, _ = item.nets
            device = Device(kind, drain, gate, source, item)
            device.owner_index = index
            devices.append(device)
    return devices


def _expand(owner: Instance, cell: Subckt) -> list[Device]:
    if len(owner.nets) != len(cell.ports):
        raise AgeingError(f"{owner.name} has {len(owner.nets)} nets but .subckt {cell.name} "
                          f"has {len(cell.ports)} ports")
    mapping = dict(zip(cell.ports, owner.nets))

    def outer(net: str) -> str:
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{owner.name.lower()}/{net}"

    devices = []
    for device in _devices(cell.instances()):
        devices.append(Device(device.kind, outer(device.drain), outer(device.gate),
                              outer(device.source), device.instance, owner, device.owner_index))
    return devices


def find_pullups(devices: list[Device], word_line: re.Pattern, bit_line: re.Pattern,
                 supply: str = SUPPLY) -> dict[tuple, Device]:
    """Map (row, column, side) to the pull-up of that side, side being q or qb."""
    nodes: dict[tuple, str] = {}
    for device in devices:
        if device.kind != "n":
            continue
        gate = word_line.match(device.gate)
        if not gate:
            continue
        for bit, other in ((device.drain, device.source), (device.source, device.drain)):
            line = bit_line.match(bit)
            if not line:
                continue
            side = "q" if line.group(1) == "bl" else "qb"
            row = int(gate.group(1)) if gate.group(1) else None
            column = int(line.group(2)) if line.group(2) else None
            key = (row, column, side)
            if nodes.get(key, other) != other:
                raise AgeingError(f"cell {_cell_name(key)}: two access devices on the {side} side "
                                  f"reach different nodes ({nodes[key]}, {other})")
            nodes[key] = other

    by_node: dict[str, list[Device]] = {}
    for device in devices:
        if device.kind == "p":
            for node, other in ((device.drain, device.source), (device.source, device.drain)):
                if other == supply:
                    by_node.setdefault(node, []).append(device)

    pullups: dict[tuple, Device] = {}
    owners: dict[int, tuple] = {}
    for key, node in nodes.items():
        row, column, side = key
        opposite = nodes.get((row, column, "qb" if side == "q" else "q"))
        candidates = by_node.get(node, [])
        if len(candidates) > 1 and opposite is not None:
            candidates = [d for d in candidates if d.gate == opposite]
        if len(candidates) != 1:
            what = "no" if not candidates else f"{len(candidates)}"
            raise AgeingError(f"cell {_cell_name(key)}: {what} {PMOS} between storage node "
                              f"{node} and {supply} on the {side} side")
        device = candidates[0]
        if id(device) in owners:
            raise AgeingError(f"pull-up {device.instance.name} claimed by cells "
                              f"{_cell_name(owners[id(device)])} and {_cell_name(key)}")
        owners[id(device)] = key
        pullups[key] = device
    return pullups


def _cell_name(key: tuple) -> str:
    row, column, side = key
    return "bitcell" if row is None else f"r{row}c{column}"


# ==================================================================
# Rewriting
# ==================================================================

class Editor:
    """Token replacements on the physical lines of one netlist."""

    def __init__(self, netlist: Netlist):
        self.netlist = netlist
        self.edits: dict[int, list[tuple[int, int, str]]] = {}

    def replace(self, token: Token, text: str) -> None:
        self.edits.setdefault(token.line, []).append((token.start, token.end, text))

    def render(self, first: int = 0, last: int | None = None) -> list[str]:
        last = len(self.netlist.lines) - 1 if last is None else last
        lines = []
        for number in range(first, last + 1):
            line = self.netlist.lines[number]
            for start, end, text in sorted(self.edits.get(number, []), reverse=True):
                line = line[:start] + text + line[end:]
            lines.append(line)
        return lines


def _number(value: str) -> bool:
    pattern = r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*"
    return re.fullmatch(pattern, value, re.IGNORECASE) is not None


class Helpers:
    """Subcircuits that put a DC source in series with the gate of a kit PMOS."""

    def __init__(self, base: str, offset: str, taken: set[str]):
        self.base = base
        self.offset = offset
        self.taken = taken
        self.names: dict[tuple[str, ...], str] = {}
        self.defaults: dict[tuple[str, ...], list[tuple[str, str]]] = {}

    def name_for(self, device: Instance) -> str:
        signature = tuple(name for name, _ in device.params)
        if signature not in self.names:
            self.names[signature] = _fresh_name(self.base, self.taken)
            # Defaults are placeholders, because every line that uses this helper
            # passes exactly these parameters. An expression would not evaluate here.
            self.defaults[signature] = [(name, value if _number(value) else "1")
                                        for name, value in device.params]
        return self.names[signature]

    def text(self) -> str:
        blocks = []
        for signature, name in self.names.items():
            header = " ".join(f"{key}={value}" for key, value in self.defaults[signature])
            passed = " ".join(f"{key}={{{key}}}" for key in signature)
            blocks.append(
                f".subckt {name} d g s b {header}".rstrip() + "\n"
                f"Vnbti gi g dc {self.offset}\n"
                f"Xpmos d gi s b {PMOS} {passed}".rstrip() + "\n"
                f".ends {name}\n")
        return "".join(blocks)


def _fresh_name(base: str, taken: set[str]) -> str:
    name, count = base, 1
    while name.lower() in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name.lower())
    return name


def _variant_text(cell: Subckt, name: str, aged: list[Instance], helpers: Helpers) -> str:
    editor = Editor(cell.source)
    editor.replace(cell.header.tokens[1], name)
    if cell.ends is not None and len(cell.ends.tokens) > 1:
        editor.replace(cell.ends.tokens[1], name)
    for device in aged:
        editor.replace(device.master, helpers.name_for(device))
    last = cell.ends.last if cell.ends is not None else cell.header.last
    text = "".join(editor.render(cell.header.first, last))
    return text if text.endswith("\n") else text + "\n"


def _cell_side(cell: Subckt, device_index: int) -> str | None:
    try:
        pullups = find_pullups(_devices(cell.instances()), CELL_WORD_LINE, CELL_BIT_LINE)
    except AgeingError:
        return None
    for (_, _, side), device in pullups.items():
        if device.owner_index == device_index:
            return side
    return None


def _has_kit_devices(cell: Subckt) -> bool:
    return bool(_devices(cell.instances()))


def age_netlist(text: str, shift: float = SHIFT,
                data: Callable[[int, int], int] = checkerboard,
                include_dir: str | Path | None = None, definitions: tuple[str, ...] = ()) -> str:
    """Put every stressed pull-up of the array behind a gate offset of shift volts.

    data(row, column) is the bit held on q (the BL side). Subcircuits defined in
    files named by .include lines are found when include_dir is given, and in the
    netlist texts of definitions (the cell file, when the array does not include it).
    """
    netlist = Netlist.parse(text)
    library = _library(netlist, Path(include_dir) if include_dir is not None else None,
                       [Netlist.parse(other) for other in definitions])
    taken = set(library)
    helpers = Helpers(HELPER, f"{shift:.6g}", taken)
    editor = Editor(netlist)

    # scopes that hold cells of their own
    own_cells: dict[str, dict] = {}
    for name, block in library.items():
        try:
            own_cells[name] = find_pullups(_devices(block.instances()), ARRAY_WORD_LINE,
                                           ARRAY_BIT_LINE)
        except AgeingError:
            own_cells[name] = {}

    scopes: list[tuple[Subckt | None, list[Statement]]] = [(None, netlist.top)]
    scopes += [(block, block.body) for block in netlist.subckts.values()]
    variants: dict[tuple[str, tuple[int, ...]], str] = {}
    variant_blocks: list[str] = []
    anchor: int | None = None
    undefined: set[str] = set()
    total = 0

    for block, body in scopes:
        instances = [parse_instance(s) for s in body if s.keyword.startswith("x")]
        devices = _devices(instances)
        for item in instances:
            if item.model in (NMOS, PMOS):
                continue
            cell = library.get(item.model)
            if cell is None:
                undefined.add(item.model)
            elif _has_kit_devices(cell) and not own_cells.get(item.model):
                devices += _expand(item, cell)
        pullups = find_pullups(devices, ARRAY_WORD_LINE, ARRAY_BIT_LINE)
        if not pullups:
            continue

        # stressed side of each cell
        stressed: dict[int, list[Device]] = {}
        owners: dict[int, Instance] = {}
        for row, column in sorted({(r, c) for r, c, _ in pullups}):
            bit = data(row, column)
            if bit not in (0, 1):
                raise AgeingError(f"data({row}, {column}) gave {bit!r}, not 0 or 1")
            side = "q" if bit else "qb"
            device = pullups.get((row, column, side))
            if device is None:
                raise AgeingError(f"cell r{row}c{column} holds {bit} on q, "
                                  f"but its {side}-side pull-up was not found")
            if device.owner is None:
                editor.replace(device.instance.master, helpers.name_for(device.instance))
            else:
                stressed.setdefault(id(device.owner), []).append(device)
                owners[id(device.owner)] = device.owner
            total += 1

        # cell variants, one per set of aged devices
        for key, devices_aged in stressed.items():
            owner = owners[key]
            cell = library[owner.model]
            indices = tuple(sorted(d.owner_index for d in devices_aged))
            variant = variants.get((cell.name, indices))
            if variant is None:
                side = _cell_side(cell, indices[0]) if len(indices) == 1 else None
                suffix = f"aged_{side}" if side else f"aged_{len(variants) + 1}"
                variant = _fresh_name(f"{cell.header.tokens[1].text}_{suffix}", taken)
                variants[(cell.name, indices)] = variant
                variant_blocks.append(_variant_text(cell, variant,
                                                    [d.instance for d in devices_aged], helpers))
            editor.replace(owner.master, variant)

        if anchor is None:
            anchor = block.ends.last if block is not None and block.ends is not None else -1

    if total == 0:
        hint = ""
        if undefined:
            hint = (f" (no definition found for {', '.join(sorted(undefined))}; "
                    "give the file that defines it)")
        raise AgeingError("no bit cell found: no sg13_lv_nmos has its gate on WL<r> and a "
                          "source or drain on BL<c> or BLB<c>" + hint)

    generated = (f"* generated by retain.ageing: {total} stressed pull-ups behind a "
                 f"{shift * 1e3:.6g} mV gate offset\n" + "".join(variant_blocks) + helpers.text())
    lines = editor.render()
    if anchor == -1:
        anchor = _top_end(netlist)
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    return "".join(lines[: anchor + 1]) + generated + "".join(lines[anchor + 1 :])


def _top_end(netlist: Netlist) -> int:
    """Line after which a block goes when the cells sit at the top level."""
    for statement in netlist.top:
        if statement.keyword == ".end":
            return statement.first - 1
    return len(netlist.lines) - 1


def aged_cell(text: str, cell: str = "bitcell", side: str = "q", name: str = "bitcell_aged",
              param: str = "aged", shift: float = SHIFT) -> str:
    """The cell with its side pull-up behind a gate offset of {shift*param} volts."""
    if side not in ("q", "qb"):
        raise AgeingError(f"side must be q or qb, not {side!r}")
    if name.lower() == cell.lower():
        raise AgeingError(f"the aged view needs a name of its own, not {cell}")
    netlist = Netlist.parse(text)
    block = netlist.subckts.get(cell.lower())
    if block is None:
        raise AgeingError(f"no .subckt {cell} in the netlist")
    pullups = find_pullups(_devices(block.instances()), CELL_WORD_LINE, CELL_BIT_LINE)
    device = pullups.get((None, None, side))
    if device is None:
        raise AgeingError(f".subckt {cell}: no {side}-side pull-up found (an {NMOS} with its "
                          f"gate on WL and a source or drain on {'BL' if side == 'q' else 'BLB'})")
    taken = set(netlist.subckts) | {name.lower()}
    helpers = Helpers(f"{name}_nbti", f"{{{shift:.6g}*{param}}}", taken)
    body = _variant_text(block, name, [device.instance], helpers)
    return (f"* {name}: {cell} with its {side}-side pull-up behind a gate offset of "
            f"{{{shift:.6g}*{param}}} V\n"
            f"* generated by retain.ageing from .subckt {cell}\n"
            + body + helpers.text())


# ==================================================================
# Command line
# ==================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m retain.ageing",
                                     description="Age the stressed pull-ups of a bit-cell array.")
    commands = parser.add_subparsers(dest="command", required=True)

    whole = commands.add_parser("netlist", help="age every stressed pull-up of an array")
    whole.add_argument("input")
    whole.add_argument("output")
    whole.add_argument("--shift", type=float, default=SHIFT, help="|Vth| shift in volts")
    whole.add_argument("--cells", action="append", default=[], metavar="FILE",
                       help="netlist defining subcircuits the array uses (repeatable)")

    single = commands.add_parser("cell", help="write an aged view of the bit cell")
    single.add_argument("input")
    single.add_argument("output")
    single.add_argument("--cell", default="bitcell")
    single.add_argument("--side", default="q", choices=("q", "qb"))
    single.add_argument("--name", default="bitcell_aged")
    single.add_argument("--param", default="aged")
    single.add_argument("--shift", type=float, default=SHIFT, help="|Vth| shift in volts")

    args = parser.parse_args(argv)
    source = Path(args.input)
    try:
        text = source.read_text()
        if args.command == "netlist":
            definitions = tuple(Path(path).read_text() for path in args.cells)
            result = age_netlist(text, args.shift, include_dir=source.parent,
                                 definitions=definitions)
        else:
            result = aged_cell(text, args.cell, args.side, args.name, args.param, args.shift)
    except (OSError, AgeingError) as error:
        print(f"retain.ageing: {source}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
