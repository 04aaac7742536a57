"""Liberty text for huvox: a writer for the characteriser and a small reader for the
Verilog writer and the tests.

The writer takes nested `Group`s (name, arguments, attributes, children) and prints them in
the usual layout; `table()` makes an NLDM table group from its indices and a values grid,
and refuses a grid that does not fit its indices, indices that do not rise, or values that
are not finite. The reader parses what the writer prints (and ordinary Liberty): groups,
simple attributes `name : value ;` and complex attributes `name (a, b) ;`.
"""

import dataclasses
import math
import re

import numpy as np


class LibertyError(Exception):
    """A table that cannot be written, or text that cannot be read."""


@dataclasses.dataclass
class Group:
    kind: str
    args: list = dataclasses.field(default_factory=list)
    attrs: list = dataclasses.field(default_factory=list)  # (name, value); value is a str or a list (complex)
    groups: list = dataclasses.field(default_factory=list)
    parent: "Group" = dataclasses.field(default=None, repr=False, compare=False)

    def get(self, name, default=None):
        return next((value for key, value in self.attrs if key == name), default)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        raise LibertyError(f"no {kind} {name or ''} in {self.kind} {' '.join(self.args)}".strip())


def number(value):
    """A Liberty number, written short and exact to about 6 significant digits."""
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def table(kind, template, index_1, index_2, values):
    """An NLDM table group: values[i][j] at index_1[i], index_2[j]."""
    grid = np.asarray(values, float)
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 1 or (np.diff(np.asarray(index, float)) <= 0).any():
            raise LibertyError(f"{kind}: {name} must rise: {list(index)}")
    if grid.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{kind}: {grid.shape[0]} by {grid.shape[1] if grid.ndim > 1 else 1} values for "
                           f"{len(index_1)} by {len(index_2)} indices")
    if not np.isfinite(grid).all():
        raise LibertyError(f"{kind}: values that are not finite")
    rows = [f'"{numbers(row)}"' for row in grid]
    return Group(kind, [template], [("index_1", [f'"{numbers(index_1)}"']), ("index_2", [f'"{numbers(index_2)}"']),
                                    ("values", rows)])


def write(group, depth=0):
    """The group as Liberty text."""
    pad = "  " * depth
    lines = [f"{pad}{group.kind} ({', '.join(group.args)}) {{"]
    for name, value in group.attrs:
        if isinstance(value, list):
            joined = f", \\\n{pad}    ".join(value) if name == "values" and len(value) > 1 else ", ".join(value)
            lines.append(f"{pad}  {name} ({joined});")
        else:
            lines.append(f"{pad}  {name} : {value};")
    for child in group.groups:
        lines.append(write(child, depth + 1))
    lines.append(f"{pad}}}")
    return "\n".join(lines)


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"unreadable Liberty at character {at}: {text[at:at + 30]!r}")
        at = match.end()
        word = match.group(0)
        if not (word.isspace() or word.startswith(("/*", "//")) or word == "\\\n"):
            yield word


def read(text):
    """The top group (the library) of Liberty text."""
    tokens = list(_tokens(text))
    group, at = _group(tokens, 0)
    if at != len(tokens):
        raise LibertyError(f"text after the library group: {' '.join(tokens[at:at + 5])}")
    return group


def _args(tokens, at):
    """(arguments, index after the closing parenthesis); tokens[at] is '('."""
    args, word = [], []
    at += 1
    while at < len(tokens) and tokens[at] != ")":
        if tokens[at] == ",":
            args.append(" ".join(word))
            word = []
        else:
            word.append(tokens[at].strip('"') if tokens[at].startswith('"') else tokens[at])
        at += 1
    if at == len(tokens):
        raise LibertyError("a parenthesis that never closes")
    if word:
        args.append(" ".join(word))
    return args, at + 1


def _group(tokens, at):
    if at + 1 >= len(tokens) or tokens[at + 1] != "(":
        raise LibertyError(f"expected a group at {' '.join(tokens[at:at + 4])!r}")
    kind = tokens[at]
    args, at = _args(tokens, at + 1)
    if at >= len(tokens) or tokens[at] != "{":
        raise LibertyError(f"group {kind} ({', '.join(args)}) has no body")
    group, at = Group(kind, args), at + 1
    while at < len(tokens) and tokens[at] != "}":
        name = tokens[at]
        if at + 1 < len(tokens) and tokens[at + 1] == ":":
            if at + 3 >= len(tokens) or tokens[at + 3] != ";":
                raise LibertyError(f"attribute {name} does not end with ';'")
            group.attrs.append((name, tokens[at + 2].strip('"')))
            at += 4
        elif at + 1 < len(tokens) and tokens[at + 1] == "(":
            args, after = _args(tokens, at + 1)
            if after < len(tokens) and tokens[after] == "{":
                child, at = _group(tokens, at)
                child.parent = group
                group.groups.append(child)
            elif after < len(tokens) and tokens[after] == ";":
                group.attrs.append((name, args))
                at = after + 1
            else:
                raise LibertyError(f"{name} (...) is neither a group nor a complex attribute")
        else:
            raise LibertyError(f"unexpected {name!r} in {kind}")
    if at >= len(tokens):
        raise LibertyError(f"group {kind} never closes")
    return group, at + 1


def grid(group):
    """(index_1, index_2, values) of a table group, as float arrays; indices that the table does not
    state are its template's, found in the library that holds it."""
    def floats(value):
        return np.array([float(word) for text in value for word in text.replace('"', "").split(",") if word.strip()])

    template = Group("none")
    top = group
    while top.parent is not None:
        top = top.parent
    for kind in ("lu_table_template", "power_lut_template"):
        template = next((found for found in top.all(kind) if group.args and found.args[:1] == group.args[:1]), template)
    index_1 = floats(group.get("index_1", template.get("index_1", [])))
    index_2 = floats(group.get("index_2", template.get("index_2", [])))
    values = floats(group.get("values", []))
    if not len(index_1) or not len(index_2) or values.size != len(index_1) * len(index_2):
        raise LibertyError(f"table {group.kind}: {values.size} values for {len(index_1)} by {len(index_2)} indices")
    return index_1, index_2, values.reshape(len(index_1), len(index_2))
