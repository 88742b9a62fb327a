"""What a sequential cell does: its pins, its Liberty `latch` / `ff` group, and a
reference model that plays that group on a sequence of input events.

One description serves every sequential view and check:
- `SeqSpec` names the pins (kind latch or ff, the clock/enable pin, D, Q and the
  optional data enable DE, active-low clear RESET_B and preset SET_B);
- `SeqSpec.group()` is the cell's Liberty group (enable/data_in or
  clocked_on/next_state, clear, preset, clear_preset_var1/2);
- `SeqModel(group)` evaluates such a group (from a spec, or read back from a
  Liberty file) on input events, in three-valued logic (0, 1, x):
    ff:    on a 0->1 change of clocked_on, IQ = next_state (inputs and IQ before
           the edge); latch: while enable is 1, IQ = data_in;
    clear (IQ = 0) and preset (IQ = 1) act at once and override both; with both
           active, IQ = clear_preset_var1 (L, H, X).
The sign-off sequences (idealfold.checks.seqsim) take their expected Q from this
model, the Verilog model is written from the same group, and the check of a
Liberty file's group against the simulated cell plays the group read back from
the file. Only positive latches and rising-edge flip-flops exist in the library.

`spec_for(name)` knows the library's sequential cells by their kit-style names
(dlxtp, hldut, hldutsq, dfxtp, dfrtp, dfstp, edfxtp); other names need an
explicit SeqSpec.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

KNOWN = {  # base name -> (kind, clock, enable, clear, preset)
    "dlxtp": ("latch", "GATE", None, None, None),
    "hldut": ("latch", "CLK", None, None, None),
    "hldutsq": ("latch", "CLK", None, None, None),
    "dfxtp": ("ff", "CLK", None, None, None),
    "dfrtp": ("ff", "CLK", None, "RESET_B", None),
    "dfstp": ("ff", "CLK", None, None, "SET_B"),
    "edfxtp": ("ff", "CLK", "DE", None, None),
}
_NAME = re.compile(r"^(?:.*__)?(?:tc_)?([a-z]+)_\d+$")


@dataclass(frozen=True)
class SeqSpec:
    name: str
    kind: str                    # "latch" (transparent while clock = 1) or "ff" (rising edge)
    clock: str                   # GATE or CLK
    data: str = "D"
    out: str = "Q"
    enable: str | None = None    # data enable (DE): next_state = DE ? D : IQ
    clear: str | None = None     # active-low asynchronous clear (RESET_B)
    preset: str | None = None    # active-low asynchronous preset (SET_B)

    def __post_init__(self):
        if self.kind not in ("latch", "ff"):
            raise ValueError(f"{self.name}: kind {self.kind!r} is not latch or ff")
        if self.kind == "latch" and self.enable:
            raise ValueError(f"{self.name}: a latch with a data enable is not supported")

    @property
    def inputs(self) -> list[str]:
        return sorted(p for p in (self.clock, self.data, self.enable, self.clear,
                                  self.preset) if p)

    @property
    def asyncs(self) -> list[str]:
        return [p for p in (self.clear, self.preset) if p]

    def inactive(self) -> dict:
        """Input values with every asynchronous pin released, enable on, clock 0."""
        v = {p: 1 for p in self.asyncs}
        if self.enable:
            v[self.enable] = 1
        v[self.clock] = 0
        return v

    def group(self) -> dict:
        """The Liberty group: {"kind": "latch"|"ff", attribute: expression}."""
        if self.kind == "latch":
            g = {"kind": "latch", "enable": self.clock, "data_in": self.data}
        else:
            nxt = self.data if not self.enable else \
                f"({self.data}&{self.enable}) | (IQ&!{self.enable})"
            g = {"kind": "ff", "clocked_on": self.clock, "next_state": nxt}
        if self.clear:
            g["clear"] = f"!{self.clear}"
        if self.preset:
            g["preset"] = f"!{self.preset}"
        if self.clear and self.preset:   # clear wins
            g["clear_preset_var1"] = "L"
            g["clear_preset_var2"] = "H"
        return g


def spec_for(name: str) -> SeqSpec | None:
    """The spec of a known sequential cell name (if12t__dfrtp_1, tc_dlxtp_1), or None."""
    m = _NAME.match(name)
    if not m or m.group(1) not in KNOWN:
        return None
    kind, clock, en, clr, pre = KNOWN[m.group(1)]
    return SeqSpec(name, kind, clock, enable=en, clear=clr, preset=pre)


# ------------------------------------------------------------------ expressions

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[!&|^()'*+01])")


def parse_expr(text: str):
    """Liberty boolean expression -> tree: ("var", n) ("const", "0"|"1") ("not", t)
    ("and"|"or"|"xor", [t, ...]). Operators ! ' & * | + ^, parentheses; a space
    between two operands is an AND, as in Liberty."""
    toks, pos = [], 0
    s = text.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m:
            raise ValueError(f"bad character in Liberty expression {text!r} at {pos}")
        toks.append(m.group(1))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise ValueError(f"Liberty expression {text!r} ends early")
        i += 1
        return toks[i - 1]

    def binary(op_tokens, kind, sub):
        def rule():
            items = [sub()]
            while peek() in op_tokens:
                take()
                items.append(sub())
            return items[0] if len(items) == 1 else (kind, items)
        return rule

    def unary():
        t = peek()
        if t is None:
            raise ValueError(f"Liberty expression {text!r} ends early")
        if t == "!":
            take()
            node = ("not", unary())
        elif t == "(":
            take()
            node = expr()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif t in ("0", "1"):
            take()
            node = ("const", t)
        elif re.match(r"[A-Za-z_]", t):
            node = ("var", take())
        else:
            raise ValueError(f"unexpected {t!r} in Liberty expression {text!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def juxt():   # implicit AND: operands side by side
        items = [unary()]
        while peek() is not None and (peek() in ("!", "(", "0", "1")
                                      or re.match(r"[A-Za-z_]", peek())):
            items.append(unary())
        return items[0] if len(items) == 1 else ("and", items)

    and_ = binary(("&", "*"), "and", juxt)
    xor_ = binary(("^",), "xor", and_)
    expr = binary(("|", "+"), "or", xor_)
    tree = expr()
    if i != len(toks):
        raise ValueError(f"trailing {toks[i:]} in Liberty expression {text!r}")
    return tree


def eval_expr(tree, values: dict) -> str:
    """Three-valued value ('0', '1', 'x') of a tree; values: name -> 0/1/'0'/'1'/'x'."""
    k = tree[0]
    if k == "const":
        return tree[1]
    if k == "var":
        if tree[1] not in values:
            raise KeyError(f"no value for {tree[1]}")
        v = str(values[tree[1]])
        return v if v in ("0", "1") else "x"
    if k == "not":
        v = eval_expr(tree[1], values)
        return {"0": "1", "1": "0"}.get(v, "x")
    vals = [eval_expr(t, values) for t in tree[1]]
    if k == "and":
        return "0" if "0" in vals else ("x" if "x" in vals else "1")
    if k == "or":
        return "1" if "1" in vals else ("x" if "x" in vals else "0")
    if "x" in vals:   # xor
        return "x"
    return str(sum(int(v) for v in vals) % 2)


def expr_vars(tree) -> set:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "not":
        return expr_vars(tree[1])
    if tree[0] in ("and", "or", "xor"):
        return set().union(*(expr_vars(t) for t in tree[1]))
    return set()


def verilog_expr(tree, names: dict | None = None) -> str:
    """A tree as a Verilog expression (names renamed through `names`)."""
    names = names or {}
    k = tree[0]
    if k == "const":
        return "1'b" + tree[1]
    if k == "var":
        return names.get(tree[1], tree[1])
    if k == "not":
        return "~" + verilog_expr(tree[1], names)
    op = {"and": " & ", "or": " | ", "xor": " ^ "}[k]
    return "(" + op.join(verilog_expr(t, names) for t in tree[1]) + ")"


# ------------------------------------------------------------------ the model

class SeqModel:
    """Plays a Liberty latch/ff group on input values (see the module text)."""

    def __init__(self, group: dict):
        self.kind = group.get("kind")
        if self.kind not in ("latch", "ff"):
            raise ValueError(f"group kind {self.kind!r} is not latch or ff")
        need = ("enable", "data_in") if self.kind == "latch" else ("clocked_on", "next_state")
        missing = [a for a in need if not group.get(a)]
        if missing:
            raise ValueError(f"{self.kind} group without {missing}")
        self.group = dict(group)
        self.tree = {k: parse_expr(v) for k, v in group.items()
                     if k in ("enable", "data_in", "clocked_on", "next_state", "clear", "preset")}
        self.qtree = parse_expr(group.get("q_function", "IQ"))
        self.var1 = {"L": "0", "H": "1", "X": "x", "N": None, "T": None}.get(
            group.get("clear_preset_var1", "X").upper(), "x")

    def _forced(self, cur: dict) -> str | None:
        """The value clear/preset force now, 'x' if unknown, None if neither is active."""
        c = eval_expr(self.tree["clear"], cur) if "clear" in self.tree else "0"
        p = eval_expr(self.tree["preset"], cur) if "preset" in self.tree else "0"
        if c == "1" and p == "1":
            return self.var1 if self.var1 is not None else "x"
        if c == "1":
            return "0"
        if p == "1":
            return "1"
        if "x" in (c, p):
            return "x"
        return None

    def step(self, iq: str, prev: dict, cur: dict) -> str:
        """IQ after the inputs change from prev to cur (dicts pin -> 0/1/'x')."""
        forced = self._forced(cur)
        if forced is not None:
            return forced
        if self.kind == "latch":
            en = eval_expr(self.tree["enable"], cur)
            d = eval_expr(self.tree["data_in"], {**cur, "IQ": iq})
            if en == "1":
                return d
            return iq if en == "0" or d == iq else "x"
        c0 = eval_expr(self.tree["clocked_on"], prev)
        c1 = eval_expr(self.tree["clocked_on"], cur)
        if c0 == "0" and c1 == "1":
            return eval_expr(self.tree["next_state"], {**prev, "IQ": iq})
        if "x" not in (c0, c1):   # no rising edge
            return iq
        nxt = eval_expr(self.tree["next_state"], {**prev, "IQ": iq})
        return iq if nxt == iq else "x"   # an unknown clock change

    def out(self, iq: str) -> str:
        """The output pin's value for IQ (its Liberty function of IQ and IQ_N)."""
        return eval_expr(self.qtree, {"IQ": iq, "IQ_N": {"0": "1", "1": "0"}.get(iq, "x")})

    def final(self, start: dict, events: list, iq: str = "x") -> str:
        """IQ after all events (after the start values alone if there are none)."""
        got = self.play(start, events, iq)
        return got[-1] if got else self.step(iq, start, start)

    def play(self, start: dict, events: list, iq: str = "x") -> list[str]:
        """IQ after each event; events: [(pin, value), ...] applied in order."""
        cur, out = dict(start), []
        iq = self.step(iq, cur, cur)
        for pin, val in events:
            prev = dict(cur)
            cur[pin] = val
            iq = self.step(iq, prev, cur)
            out.append(iq)
        return out


def group_from_liberty(cell, out: str) -> dict:
    """The latch/ff group of a parsed Liberty cell (idealfold.views.liberty.Group),
    its variables renamed to IQ / IQ_N, with the output pin's function as
    "q_function"."""
    found = [g for g in cell.groups if g.kind in ("latch", "ff")]
    if len(found) != 1:
        raise ValueError(f"cell {cell.args}: {len(found)} latch/ff groups, expected 1")
    g = found[0]
    if len(g.args) != 2:
        raise ValueError(f"cell {cell.args}: {g.kind} group names {g.args}, expected two")
    names = {g.args[0]: "IQ", g.args[1]: "IQ_N"}

    def rename(text):
        return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: names.get(m.group(0), m.group(0)),
                      text)
    pins = [p for p in cell.sub("pin") if p.args and p.args[0] == out]
    if len(pins) != 1 or "function" not in pins[0].attrs:
        raise ValueError(f"cell {cell.args}: no function on output pin {out}")
    group = {"kind": g.kind, **{k: (v if k.startswith("clear_preset") else rename(v))
                                for k, v in g.attrs.items()}}
    group["q_function"] = rename(pins[0].attrs["function"])
    return group
