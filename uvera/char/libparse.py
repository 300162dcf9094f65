"""Liberty reader"""
import pathlib
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else None

    def find(self, kind, name=None):
        """Child groups of a kind, and of one name if given."""
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}, not one")
        return found[0]

    def numbers(self, attr):
        """A quoted list of numbers (index_1, values row by row) as floats, rows flattened."""
        if attr not in self.attrs:
            raise LibertyError(f"{self.kind} {self.name}: no {attr}")
        try:
            return [float(v) for part in self.attrs[attr] for v in part.split(",") if v.strip()]
        except ValueError as e:
            raise LibertyError(f"{self.kind} {self.name}: {attr} is not numbers ({e})")


def tokens(text):
    pos = 0
    for m in TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"unreadable text at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        tok = m.group(0)
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        yield tok
    if pos != len(text):
        raise LibertyError(f"unreadable text at offset {pos}")


def unquote(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text):
    """The top group of a Liberty file."""
    toks = list(tokens(text))
    top, end = _group(toks, 0)
    if end != len(toks):
        raise LibertyError(f"text after the library group: {' '.join(toks[end:end + 5])}")
    return top


def read_cell(path, cell):
    """One cell's group of a Liberty file; a missing file or cell raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty missing: {path}")
    try:
        return parse(path.read_text()).one("cell", cell)
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None


def _group(toks, i):
    # read the head: kind ( args )
    kind = toks[i]
    args, i = _args(toks, i + 1)
    if i >= len(toks) or toks[i] != "{":
        raise LibertyError(f"group {kind} has no body")
    group = Group(kind, args)
    i += 1
    while i < len(toks) and toks[i] != "}":
        name = toks[i]
        nxt = toks[i + 1] if i + 1 < len(toks) else None
        if nxt == ":":
            # simple attribute: name : value ;
            if i + 3 >= len(toks) or toks[i + 3] != ";":
                raise LibertyError(f"{kind}: attribute {name} is not 'name : value ;'")
            group.attrs[name] = unquote(toks[i + 2])
            i += 4
        elif nxt == "(":
            vals, j = _args(toks, i + 1)
            if j < len(toks) and toks[j] == "{":
                child, i = _group(toks, i)
                group.groups.append(child)
            elif j < len(toks) and toks[j] == ";":
                group.attrs[name] = vals
                i = j + 1
            else:
                raise LibertyError(f"{kind}: {name}(...) is followed by {toks[j] if j < len(toks) else 'the end'}")
        else:
            raise LibertyError(f"{kind}: unexpected {name!r}")
    if i >= len(toks):
        raise LibertyError(f"group {kind} {args} is not closed")
    return group, i + 1


def _args(toks, i):
    if i >= len(toks) or toks[i] != "(":
        raise LibertyError(f"expected '(' at {' '.join(toks[i:i + 3])}")
    args, i = [], i + 1
    while i < len(toks) and toks[i] != ")":
        if toks[i] != ",":
            args.append(unquote(toks[i]))
        i += 1
    if i >= len(toks):
        raise LibertyError("unclosed '('")
    return args, i + 1
