"""A small Liberty reader for the files kitrap writes: groups, attributes and lookup tables."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitrapError

TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            raise KitrapError(f"{self.kind} {self.name}: expected one {kind} {name or ''}, found {len(found)}")
        return found[0]


def read(path: Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitrapError(f"Liberty {path}: {error}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens = [m.group(1) if m.group(1) is not None else (m.group(2) or m.group(3))
              for m in TOKEN.finditer(text) if m.group(0).strip()]
    parser = _Parser(tokens, path)
    top = parser.group()
    if parser.at != len(tokens):
        raise KitrapError(f"Liberty {path}: text after the library group")
    return top


class _Parser:
    def __init__(self, tokens, path):
        self.tokens, self.at, self.path = tokens, 0, path

    def take(self, expected=None):
        if self.at >= len(self.tokens):
            raise KitrapError(f"Liberty {self.path}: ends early")
        token = self.tokens[self.at]
        if expected is not None and token != expected:
            raise KitrapError(f"Liberty {self.path}: expected {expected!r} at token {self.at}, found {token!r}")
        self.at += 1
        return token

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            token = self.take()
            if token != ",":
                values.append(token)
        self.take(")")
        return values

    def group(self):
        kind = self.take()
        arguments = self.arguments()
        self.take("{")
        group = Group(kind, ",".join(arguments))
        while self.peek() != "}":
            name = self.take()
            if self.peek() == ":":
                self.take(":")
                group.attributes[name] = self.take()
                self.take(";")
            elif self.peek() == "(":
                start = self.at
                arguments = self.arguments()
                if self.peek() == "{":
                    self.at = start - 1
                    group.groups.append(self.group())
                else:
                    if self.peek() == ";":
                        self.take(";")
                    group.attributes.setdefault(name, arguments if len(arguments) != 1 else arguments[0])
                    if name in ("index_1", "index_2", "values"):
                        group.attributes[name] = arguments
            else:
                raise KitrapError(f"Liberty {self.path}: cannot read {name!r} at token {self.at}")
        self.take("}")
        return group
