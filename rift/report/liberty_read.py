"""A small Liberty reader: the library header, and any cell asked for.

Kit Liberty files are 13 MB; a report needs a handful of their cells, so
only the header (everything before the first cell) and the cells asked for
are parsed. Values are kept as written; tables are read with their own
index vectors and looked up by the template's variable names, so a table
whose axes run the other way round is still read right.

Lookups interpolate linearly (bilinearly for 2-D tables) between index
points and refuse to extrapolate: a value outside a table was never
measured.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    """The file cannot be read, or lacks what was asked for."""


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"]+)
""", re.S | re.X)


@dataclass
class Group:
    kind: str                      # cell, pin, timing, ...
    args: list
    attrs: list = field(default_factory=list)    # (name, value) simple attributes, in order
    complex: list = field(default_factory=list)  # (name, [values]) complex attributes
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, name, default=None):
        for key, value in self.attrs:
            if key == name:
                return value
        return default

    def all(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        return found[0] if found else None

    def complex_attr(self, name):
        for key, values in self.complex:
            if key == name:
                return values
        return None


class _Parser:
    def __init__(self, path, text, pos):
        self.path, self.text = path, text
        self.tokens = self._tokens(pos)
        self.ahead = None

    def _tokens(self, pos):
        line = self.text.count("\n", 0, pos) + 1
        while pos < len(self.text):
            m = TOKEN.match(self.text, pos)
            if not m:
                raise LibertyError(f"{self.path}:{line}: cannot read {self.text[pos:pos + 20]!r}")
            kind = m.lastgroup
            if kind not in ("space", "comment"):
                value = m.group()
                if kind == "string":
                    value = value[1:-1]
                yield kind, value, line
            line += m.group().count("\n")
            pos = m.end()

    def peek(self):
        if self.ahead is None:
            self.ahead = next(self.tokens, ("eof", "", 0))
        return self.ahead

    def take(self, want=None):
        tok = self.peek()
        self.ahead = None
        if want is not None and tok[1] != want:
            where = f"{self.path}:{tok[2]}" if tok[2] else f"{self.path}: end of file"
            raise LibertyError(f"{where}: expected {want!r}, found {tok[1]!r} (malformed Liberty)")
        return tok

    def statement(self, into: Group):
        """One attribute or group, added to `into`."""
        kind, name, line = self.take()
        if kind != "word":
            raise LibertyError(f"{self.path}:{line}: expected a name, found {name!r} (malformed Liberty)")
        sep = self.take()[1]
        if sep == ":":
            parts = []
            while self.peek()[1] not in (";", "}") and self.peek()[0] != "eof":
                parts.append(self.take()[1])
            if self.peek()[1] == ";":
                self.take()
            into.attrs.append((name, " ".join(parts)))
            return
        if sep != "(":
            raise LibertyError(f"{self.path}:{line}: {name} followed by {sep!r} (malformed Liberty)")
        args = []
        while self.peek()[1] != ")":
            kind_, value, line_ = self.take()
            if kind_ == "eof":
                raise LibertyError(f"{self.path}: end of file inside {name} (truncated Liberty?)")
            if value != ",":
                args.append(value)
        self.take(")")
        if self.peek()[1] == "{":
            self.take()
            group = Group(name, args, line=line)
            while self.peek()[1] != "}":
                if self.peek()[0] == "eof":
                    raise LibertyError(f"{self.path}: end of file inside {name} ({', '.join(args)}) "
                                       f"from line {line} (truncated Liberty?)")
                self.statement(group)
            self.take("}")
            into.groups.append(group)
        else:
            if self.peek()[1] == ";":
                self.take()
            into.complex.append((name, args))


CELL_HEAD = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.M)
LIBRARY_HEAD = re.compile(r'\blibrary\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')


class Library:
    """A Liberty file: its header parsed on opening, cells parsed on demand."""

    def __init__(self, path):
        self.path = str(path)
        try:
            with open(path) as f:
                self.text = f.read()
        except FileNotFoundError:
            raise LibertyError(f"{path}: Liberty file missing") from None
        except (OSError, UnicodeDecodeError) as err:
            raise LibertyError(f"{path}: cannot read Liberty ({err})") from None
        head = LIBRARY_HEAD.search(self.text)
        if not head:
            raise LibertyError(f"{path}: no library group (not a Liberty file?)")
        self.name = head.group(1)
        self.cell_at = {}
        for m in CELL_HEAD.finditer(self.text, head.end()):
            if m.group(1) in self.cell_at:
                raise LibertyError(f"{path}:{self.text.count(chr(10), 0, m.start()) + 1}: "
                                   f"cell {m.group(1)} defined twice")
            self.cell_at[m.group(1)] = m.start()
        end = min(self.cell_at.values(), default=len(self.text))
        self.header = Group("library", [self.name])
        parser = _Parser(self.path, self.text[:end], head.end())
        while parser.peek()[0] != "eof" and parser.peek()[1] != "}":
            parser.statement(self.header)
        self.templates = {g.name: g for g in self.header.groups
                          if g.kind in ("lu_table_template", "power_lut_template")}
        self._cells = {}

    def cells(self):
        return sorted(self.cell_at)

    def has(self, name):
        return name in self.cell_at

    def cell(self, name) -> Group:
        if name not in self.cell_at:
            raise LibertyError(f"{self.path}: no cell {name}")
        if name not in self._cells:
            holder = Group("holder", [])
            parser = _Parser(self.path, self.text, self.cell_at[name])
            parser.statement(holder)
            self._cells[name] = holder.groups[0]
        return self._cells[name]

    def unit(self, name):
        """A header unit such as time_unit ("1ns") or capacitive_load_unit ("1 pf")."""
        simple = self.header.get(name)
        if simple is not None:
            return simple
        values = self.header.complex_attr(name)
        if values is None:
            raise LibertyError(f"{self.path}: library has no {name}")
        return f"{float(values[0]):g}{values[1].lower()}"

    def table(self, group: Group) -> "Table":
        return Table.of(self, group)


def numbers(text, path, line):
    try:
        return [float(v) for v in text.replace("\\", " ").split(",") if v.strip()]
    except ValueError:
        raise LibertyError(f"{path}:{line}: not a list of numbers: {text!r}") from None


@dataclass
class Table:
    variables: tuple               # template variable names, one per axis
    indices: tuple                 # one list per axis
    values: list                   # rows over index_1 of values over index_2 (or one row)
    where: str

    @classmethod
    def of(cls, lib: Library, group: Group) -> "Table":
        where = f"{lib.path}:{group.line}"
        template = lib.templates.get(group.name)
        if template is None:
            if group.name == "scalar":
                raw = group.complex_attr("values")
                return cls((), (), [numbers(raw[0], lib.path, group.line)], where)
            raise LibertyError(f"{where}: {group.kind} uses undefined template {group.name!r}")
        variables, indices = [], []
        for n in (1, 2, 3):
            var = template.get(f"variable_{n}")
            if var is None:
                break
            raw = group.complex_attr(f"index_{n}") or template.complex_attr(f"index_{n}")
            if raw is None:
                raise LibertyError(f"{where}: {group.kind} has no index_{n}")
            variables.append(var.strip('"'))
            indices.append(numbers(raw[0], lib.path, group.line))
        raw = group.complex_attr("values")
        if raw is None:
            raise LibertyError(f"{where}: {group.kind} has no values")
        rows = [numbers(r, lib.path, group.line) for r in raw]
        if len(indices) == 1:
            rows = [sum(rows, [])]
            shape_ok = len(rows[0]) == len(indices[0])
        elif len(indices) == 2:
            shape_ok = len(rows) == len(indices[0]) and all(len(r) == len(indices[1]) for r in rows)
        else:
            raise LibertyError(f"{where}: {group.kind} has {len(indices)} axes; only 1-D and 2-D are read")
        if not shape_ok:
            raise LibertyError(f"{where}: {group.kind} values do not match its index sizes")
        return cls(tuple(variables), tuple(indices), rows, where)

    def at(self, **point):
        """The value at `point` (variable name -> value), interpolated."""
        if not self.variables:
            return self.values[0][0]
        missing = [v for v in self.variables if v not in point]
        if missing:
            raise LibertyError(f"{self.where}: table over {', '.join(self.variables)} needs {missing[0]}")
        weights = [self._weights(i, point[v]) for i, v in enumerate(self.variables)]
        if len(weights) == 1:
            return sum(w * self.values[0][k] for k, w in weights[0])
        return sum(wi * wj * self.values[i][j] for i, wi in weights[0] for j, wj in weights[1])

    def _weights(self, axis, x):
        index = self.indices[axis]
        lo, hi = index[0], index[-1]
        # a point on an index value is taken as written, not rounded into range
        tol = 1e-9 * max(abs(lo), abs(hi), 1e-12)
        if not lo - tol <= x <= hi + tol:
            raise LibertyError(f"{self.where}: {self.variables[axis]} {x:g} outside the table "
                               f"({lo:g} .. {hi:g}); not extrapolated")
        if len(index) == 1:
            return [(0, 1.0)]
        k = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
        t = (x - index[k]) / (index[k + 1] - index[k])
        t = min(max(t, 0.0), 1.0)
        return [(k, 1 - t), (k + 1, t)]
