"""Liberty reader: groups, simple and complex attributes, and the tables the models need."""

import math
import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<symbol>[{}():;,])
  | (?P<word>[^\s{}():;,"\\/]+(?:/(?!\*)[^\s{}():;,"\\/]*)*)
""", re.S | re.X)

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names, line):
        self.kind = kind
        self.names = names
        self.line = line
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.source = None

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def values(self, name):
        """Arguments of the first complex attribute of that name, or None."""
        found = self.complex.get(name)
        return found[0] if found else None

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def __repr__(self):
        return f"{self.kind} ({', '.join(self.names)}) of line {self.line}"


class Table:
    def __init__(self, where, values, shape, indices):
        self.where = where
        self.values = values
        self.shape = shape
        self.indices = indices

    def entry(self, *index):
        if len(index) != len(self.shape):
            raise LibertyError(f"{self.where} has {len(self.shape)} dimensions, not {len(index)}")
        flat = 0
        for position, size in zip(index, self.shape):
            if not 0 <= position < size:
                raise LibertyError(f"{self.where} of shape {self.shape} has no entry {list(index)}")
            flat = flat * size + position
        return self.values[flat]

    def largest(self):
        return max(self.values)


def tokens(text, source):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: comment is not closed")
            if text[position] == '"':
                raise LibertyError(f"{source}:{line}: string is not closed")
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20].split()[0]!r}")
        kind = match.lastgroup
        if kind == "string":
            yield "string", CONTINUATION.sub("", match.group()[1:-1]), line
        elif kind in ("symbol", "word"):
            yield kind, match.group(), line
        line += match.group().count("\n")
        position = match.end()


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.stream = list(tokens(text, source))
        self.position = 0
        self.open = []

    def peek(self):
        if self.position < len(self.stream):
            return self.stream[self.position]
        return None, None, None

    def take(self, where):
        token = self.peek()
        if token[0] is None:
            self.truncated(where)
        self.position += 1
        return token

    def truncated(self, where):
        inside = ", ".join(repr(group) for group in self.open)
        raise LibertyError(f"{self.source}: file ends {where}" + (f" (open groups: {inside})" if inside else ""))

    def fail(self, line, message):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def arguments(self, name):
        found = []
        where = f"inside the arguments of {name}"
        kind, text, line = self.take(where)
        if (kind, text) == ("symbol", ")"):
            return found
        while True:
            if kind == "symbol":
                self.fail(line, f"unexpected {text!r} in the arguments of {name}")
            found.append(text)
            kind, text, line = self.take(where)
            if (kind, text) == ("symbol", ")"):
                return found
            if (kind, text) != ("symbol", ","):
                self.fail(line, f"unexpected {text!r} in the arguments of {name}")
            kind, text, line = self.take(where)

    def statement(self, parent):
        kind, name, line = self.take("where an attribute or group was expected")
        if kind != "word":
            self.fail(line, f"unexpected {name!r} where an attribute or group was expected")
        kind, text, line = self.take(f"after {name!r}")

        if (kind, text) == ("symbol", ":"):
            kind, value, line = self.take(f"in attribute {name}")
            if kind == "symbol":
                self.fail(line, f"attribute {name} has no value")
            kind, text, line = self.take(f"in attribute {name}")
            if (kind, text) != ("symbol", ";"):
                self.fail(line, f"unexpected {text!r} after the value of attribute {name}")
            parent.attributes[name] = value
            return

        if (kind, text) != ("symbol", "("):
            self.fail(line, f"unexpected {text!r} after {name!r}")
        arguments = self.arguments(name)
        if self.peek()[:2] == ("symbol", "{"):
            self.position += 1
            child = Group(name, arguments, line)
            parent.groups.append(child)
            self.open.append(child)
            while self.peek()[:2] != ("symbol", "}"):
                if self.peek()[0] is None:
                    self.truncated("before its groups are closed")
                self.statement(child)
            self.position += 1
            self.open.pop()
            return
        parent.complex.setdefault(name, []).append(arguments)
        if self.peek()[:2] == ("symbol", ";"):
            self.position += 1

    def library(self):
        top = Group("", [], 0)
        while self.peek()[0] is not None:
            if self.peek()[:2] == ("symbol", "}"):
                self.fail(self.peek()[2], "unexpected '}' outside any group")
            self.statement(top)
        found = top.find("library")
        if len(found) != 1 or top.attributes or top.complex or len(top.groups) != 1:
            raise LibertyError(f"{self.source}: expected one library group and nothing else")
        library = found[0]
        library.source = self.source
        return library


def parse(text, source="<text>"):
    return Parser(text, source).library()


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"Liberty file {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"Liberty file {path} is not text") from None


def read(path):
    return parse(text_of(path), str(path))


def cells(library):
    return library.find("cell")


def _one(group, kind, name):
    found = group.find(kind, name)
    if not found:
        raise LibertyError(f"{group.kind} {group.name} has no {kind} {name}")
    return found[0]


def cell(library, name):
    return _one(library, "cell", name)


def pins(cell):
    return cell.find("pin")


def pin(cell, name):
    return _one(cell, "pin", name)


def timings(pin, related=None, kind=None):
    return [timing for timing in pin.find("timing")
            if (related is None or timing.get("related_pin") == related)
            and (kind is None or timing.get("timing_type") == kind)]


def numbers(text, where):
    try:
        return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def template(library, name):
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.find(kind, name)
        if found:
            return found[0]
    return None


def table(library, group, name):
    """Values of table NAME in GROUP as floats, with the shape given by its own or its template's index."""
    found = group.find(name)
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{group!r} has {len(found)} {name} tables")
    found = found[0]
    where = f"{library.source}:{found.line}: {name}"
    rows = found.values("values")
    if rows is None:
        raise LibertyError(f"{where} has no values")
    values = [value for row in rows for value in numbers(row, where)]

    pattern = template(library, found.name) if found.name and found.name != "scalar" else None
    if found.name and found.name != "scalar" and pattern is None:
        raise LibertyError(f"{where} uses template {found.name}, which is not in the library")
    indices = []
    for axis in (1, 2, 3):
        index = found.values(f"index_{axis}") or (pattern.values(f"index_{axis}") if pattern else None)
        if index is None:
            break
        indices.append(numbers(" ".join(index), f"{where} index_{axis}"))
    shape = tuple(len(index) for index in indices)

    if len(values) != math.prod(shape):
        raise LibertyError(f"{where} has {len(values)} values for an index of shape {shape}")
    return Table(where, values, shape, indices)
