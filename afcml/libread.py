"""A small general Liberty reader: groups, attributes and NLDM tables at a stated point.

Reads any Liberty file (ours, written by afcml.liberty, and the kit's sg13g2_stdcell files) into
nested Group objects; tables are resolved against their lu_table_template / power_lut_template
when they carry no index of their own. Errors name the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from afcml.liberty import interp

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)        # simple and complex attributes (last wins)
    groups: list["Group"] = field(default_factory=list)
    multi: dict = field(default_factory=dict)        # complex attributes, every occurrence (voltage_map)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def _tokens(text: str, path):
    pos, line = 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok:
            yield tok, line + text.count("\n", pos, m.start(m.lastindex))
        line += text.count("\n", pos, m.end())
        pos = m.end()


def parse(text: str, path="<liberty>") -> Group:
    """The file's top group (library)."""
    toks = list(_tokens(text, path))
    root = Group("file", [])
    stack, k = [root], 0

    def need(i, what):
        if i >= len(toks):
            raise LibertyError(f"{path}: unexpected end of file (expected {what})")
        return toks[i]

    while k < len(toks):
        tok, ln = toks[k]
        if tok == "}":
            if len(stack) == 1:
                raise LibertyError(f"{path}:{ln}: '}}' without an open group")
            stack.pop()
            k += 1
            continue
        nxt, _ = need(k + 1, "':' or '('")
        if nxt == ":":
            val, _ = need(k + 2, "a value")
            stack[-1].attrs[tok] = val.strip('"')
            k += 3
            if k < len(toks) and toks[k][0] == ";":
                k += 1
        elif nxt == "(":
            j, args = k + 2, []
            while need(j, "')'")[0] != ")":
                if toks[j][0] != ",":
                    args.append(toks[j][0].strip('"'))
                j += 1
            after, _ = need(j + 1, "'{' or ';'") if j + 1 < len(toks) else (";", ln)
            if after == "{":
                g = Group(tok, args)
                stack[-1].groups.append(g)
                stack.append(g)
                k = j + 2
            else:
                stack[-1].attrs[tok] = args
                stack[-1].multi.setdefault(tok, []).append(args)
                k = j + (2 if after == ";" else 1)
        else:
            raise LibertyError(f"{path}:{ln}: expected ':' or '(' after {tok!r}, found {nxt!r}")
    if len(stack) != 1:
        raise LibertyError(f"{path}: {len(stack) - 1} group(s) not closed at the end of the file")
    libs = root.sub("library")
    if not libs:
        raise LibertyError(f"{path}: no library group")
    return libs[0]


def read(path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from None
    return parse(text, path)


def floats(s) -> list[float]:
    items = s if isinstance(s, list) else [s]
    return [float(v) for it in items for v in str(it).replace("\\", " ").split(",") if v.strip()]


def table_at(lib: Group, tab: Group, x: float, y: float | None = None) -> float:
    """Table value at (index_1 = x, index_2 = y), bilinear (linear for 1-D), extrapolated at the
    edges as timers do."""
    tmpl = next((t for kind in ("lu_table_template", "power_lut_template")
                 for t in lib.sub(kind, tab.args[0] if tab.args else None)), None)
    idx = [tab.attrs.get(f"index_{n}") or (tmpl.attrs.get(f"index_{n}") if tmpl else None) for n in (1, 2)]
    rows = [floats(r) for r in tab.attrs["values"]]
    xs = floats(idx[0]) if idx[0] else [0.0]
    if idx[1] is None or len(rows) == 1 and len(xs) > 1:
        vals = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return interp([[v, v] for v in vals], xs, [0.0, 1.0], x, 0.0) if len(xs) > 1 else vals[0]
    return interp(rows, xs, floats(idx[1]), x, y)


def cells(lib: Group) -> dict[str, Group]:
    return {g.args[0]: g for g in lib.sub("cell")}
