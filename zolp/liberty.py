# ------------------------------------------------------------------------------
# liberty.py  Reader of the project's Liberty files
# ------------------------------------------------------------------------------

import dataclasses
import math
import re

TOKEN  = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)
NUMBER = re.compile(r"\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*")


class LibertyError(ValueError):
    """A Liberty file that cannot be read."""


@dataclasses.dataclass
class Group:
    """One Liberty group: kind, name, simple and complex attributes, children."""
    kind: str
    name: str
    simple: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}")
        return found[0]


def tokens(text):
    for match in TOKEN.finditer(text):
        word = match.group(0)
        if word.isspace() or word.startswith(("/*", "//", "\\\n")):
            continue
        yield word


def unquote(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') else word


# Parser
def parse(text):
    """The top group of a Liberty text."""
    words = list(tokens(text))
    if not words:
        raise LibertyError("empty Liberty file")
    group, index = _statement(words, 0)
    if not isinstance(group, Group):
        raise LibertyError("a Liberty file opens with a group")
    if index != len(words):
        raise LibertyError(f"text after the top group: {' '.join(words[index:index + 5])}")
    return group


def _expect(words, index, word):
    if index >= len(words) or words[index] != word:
        found = words[index] if index < len(words) else "the end"
        raise LibertyError(f"expected '{word}', found '{found}' after {' '.join(words[max(0, index - 4):index])}")
    return index + 1


def _statement(words, index):
    """One statement from index: (Group, or (name, value) pair, or (name, [values])), next index."""
    if index + 1 >= len(words):
        raise LibertyError("the file ends inside a statement")
    name, index = words[index], index + 1
    if words[index] == ":":
        values, index = [], index + 1
        while index < len(words) and words[index] not in (";", "}"):
            if words[index] != ",":
                values.append(unquote(words[index]))
            index += 1
        if not values:
            raise LibertyError(f"attribute {name} has no value")
        return (name, ", ".join(values)), _expect(words, index, ";")
    index = _expect(words, index, "(")
    values = []
    while index < len(words) and words[index] != ")":
        if words[index] != ",":
            values.append(unquote(words[index]))
        index += 1
    index = _expect(words, index, ")")
    if index < len(words) and words[index] == "{":
        group = Group(name, values[0] if values else "")
        index += 1
        while index < len(words) and words[index] != "}":
            child, index = _statement(words, index)
            if isinstance(child, Group):
                group.groups.append(child)
            elif isinstance(child[1], list):
                group.complex.setdefault(child[0], []).append(child[1])
            else:
                group.simple[child[0]] = child[1]
        return group, _expect(words, index, "}")
    if index < len(words) and words[index] == ";":
        index += 1
    return (name, values), index


def read(path):
    with open(path) as handle:
        return parse(handle.read())


# Tables
def numbers(text):
    """Floats of a comma-separated list; an empty, garbled or infinite entry fails."""
    fields = text.split(",")
    if not all(NUMBER.fullmatch(field) for field in fields):
        raise LibertyError(f"not a list of numbers: {text[:60]}")
    found = [float(field) for field in fields]
    if not all(math.isfinite(value) for value in found):
        raise LibertyError(f"not a list of numbers: {text[:60]}")
    return found


def table(group, template=None):
    """(index_1, index_2, rows) of a timing table group, indices from its
    template where the table gives none."""
    def index(key):
        for source in (group, template):
            if source is not None and key in source.complex:
                return numbers(source.complex[key][0][0])
        return []
    rows = [numbers(line) for line in group.complex.get("values", [[]])[0]]
    first, second = index("index_1"), index("index_2")
    if not rows or any(len(row) != max(len(second), 1) for row in rows) or len(rows) != max(len(first), 1):
        raise LibertyError(f"{group.kind} table of {len(rows)} rows does not fit its indices")
    return first, second, rows
