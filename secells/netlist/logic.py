"""Boolean behaviour of a cell, from the Liberty-style description in cell.toml.

Used by the characterizer to find which input vectors sensitize an arc, how to
bring a state-holding cell into a given state (a path of single-pin changes from
power-up), and what the output must do in a setup/hold/pulse-width test.

Values are 0, 1 or None (unknown).  Expressions use Liberty syntax:
`!A`, `A'`, `A&B`, `A*B`, `A|B`, `A+B`, `A^B`, parentheses, 0 and 1.
"""
from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass, field

_TOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!&*|+^()'])")


def _tokens(expr: str) -> list[str]:
    expr = expr.strip()
    out, pos = [], 0
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            if expr[pos:].strip() == "":
                break
            raise ValueError(f"bad expression {expr!r} at {pos}")
        out.append(m.group(1))
        pos = m.end()
    return out


def _not(a):
    return None if a is None else 1 - a


def _and(a, b):
    if a == 0 or b == 0:
        return 0
    if a is None or b is None:
        return None
    return 1


def _or(a, b):
    if a == 1 or b == 1:
        return 1
    if a is None or b is None:
        return None
    return 0


def _xor(a, b):
    if a is None or b is None:
        return None
    return a ^ b


class Expr:
    """Parsed Liberty boolean expression; precedence ! > ^ > &,* > |,+."""

    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.pos = 0
        self.tree = self._or()
        if self.pos != len(self.toks):
            raise ValueError(f"trailing tokens in {text!r}")

    def _peek(self):
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self.pos += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*"):
            self.pos += 1
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self.pos += 1
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        t = self._peek()
        if t == "!":
            self.pos += 1
            node = ("not", self._unary())
        elif t == "(":
            self.pos += 1
            node = self._or()
            if self._peek() != ")":
                raise ValueError(f"missing ) in {self.text!r}")
            self.pos += 1
        elif t in ("0", "1"):
            self.pos += 1
            node = ("const", int(t))
        elif t is None:
            raise ValueError(f"unexpected end of {self.text!r}")
        else:
            self.pos += 1
            node = ("var", t)
        while self._peek() == "'":
            self.pos += 1
            node = ("not", node)
        return node

    def names(self) -> set[str]:
        out = set()

        def walk(n):
            if n[0] == "var":
                out.add(n[1])
            elif n[0] != "const":
                for c in n[1:]:
                    walk(c)
        walk(self.tree)
        return out

    def eval(self, env: dict):
        def ev(n):
            k = n[0]
            if k == "const":
                return n[1]
            if k == "var":
                return env.get(n[1])
            if k == "not":
                return _not(ev(n[1]))
            a, b = ev(n[1]), ev(n[2])
            return {"and": _and, "or": _or, "xor": _xor}[k](a, b)
        return ev(self.tree)


@dataclass
class Behaviour:
    """State machine of one cell: inputs, internal state, outputs.

    kind: comb | latch | ff | statetable | clockgate
    """
    kind: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, Expr]              # output -> expression of inputs and state names
    latch: dict | None = None               # enable, data_in, clear, preset (Expr text)
    ff: dict | None = None                  # clocked_on, next_state, clear, preset
    statetable: dict | None = None          # inputs (list), internal (name), rows
    complements: dict[str, str] = field(default_factory=dict)  # pin -> pin it is the complement of
    network: dict[str, Expr] = field(default_factory=dict)    # output -> what the transistors compute

    @property
    def latch_state(self) -> str:
        """The latch's state variable: IQ, or its own name beside a flip-flop's IQ."""
        return (self.latch or {}).get("state", "IQ")

    @property
    def state_names(self) -> list[str]:
        if self.kind == "latch":
            return [self.latch_state]
        if self.kind == "ff":
            # a flip-flop may hold a second output in a latch of its own (the PFF's ERROR)
            return ["IQ"] + ([self.latch_state] if self.latch else [])
        if self.statetable:
            return [self.statetable["internal"]]
        return []

    @property
    def free_inputs(self) -> list[str]:
        return [p for p in self.inputs if p not in self.complements]

    def complete(self, vec: dict) -> dict:
        v = dict(vec)
        for p, q in self.complements.items():
            v[p] = _not(v.get(q))
        return v

    def _env(self, inputs: dict, state: dict) -> dict:
        env = dict(inputs)
        env.update(state)
        if "IQ" in state:
            env["IQN"] = _not(state["IQ"])
        return env

    def step(self, old: dict, new: dict, state: dict) -> dict:
        """Next state after inputs change from `old` to `new` (one pin, or a pin and its complement)."""
        st = dict(state)
        if self.kind == "ff":
            F = self.ff
            ck = Expr(F["clocked_on"])
            c0, c1 = ck.eval(old), ck.eval(new)
            if c0 == 0 and c1 == 1:
                st["IQ"] = Expr(F["next_state"]).eval(self._env(old, state))
            st = self._async(F, new, st)
        if self.kind in ("latch", "ff") and self.latch:
            L, q = self.latch, self.latch_state
            en = Expr(L["enable"]).eval(new)
            if en == 1:
                st[q] = Expr(L["data_in"]).eval(new)
            elif en is None and Expr(L["data_in"]).eval(new) != st.get(q):
                st[q] = None
            st = self._async(L, new, st, q)    # a flip-flop's latch group clears its own state
        elif self.statetable:
            S = self.statetable
            name = S["internal"]
            cur = st.get(name)
            for row in S["rows"]:
                ins, cs, nx = [x.split() for x in row.split(":")]
                ok = True
                for pin, sym in zip(S["inputs"], ins):
                    val = new.get(pin)
                    if sym == "-":
                        continue
                    if val is None or (sym == "H") != (val == 1):
                        ok = False
                        break
                if ok and cs[0] != "-":
                    ok = cur is not None and (cs[0] == "H") == (cur == 1)
                if ok:
                    n = nx[0]
                    st[name] = cur if n == "N" else (1 if n == "H" else 0 if n == "L" else None)
                    break
        return st

    def _async(self, d, inputs, st, q="IQ"):
        for key, val in (("clear", 0), ("preset", 1)):
            if d.get(key) and Expr(d[key]).eval(inputs) == 1:
                st[q] = val
        return st

    def outputs_of(self, inputs: dict, state: dict) -> dict:
        env = self._env(inputs, state)
        return {o: self.functions[o].eval(env) for o in self.outputs}

    # ----- reachability -------------------------------------------------
    def reachable(self) -> dict:
        """(inputs tuple, state tuple) -> path (list of input dicts from all-zero power-up)."""
        free = self.free_inputs
        start_in = self.complete({p: 0 for p in free})
        start_st = {s: None for s in self.state_names}
        start_st = self.step(start_in, start_in, start_st)

        def key(i, s):
            return (tuple(i[p] for p in self.inputs), tuple(s.get(n) for n in self.state_names))
        seen = {key(start_in, start_st): [start_in]}
        q = deque([(start_in, start_st)])
        while q:
            i, s = q.popleft()
            path = seen[key(i, s)]
            for p in free:
                ni = dict(i)
                ni[p] = 1 - i[p]
                ni = self.complete(ni)
                ns = self.step(i, ni, s)
                k = key(ni, ns)
                if k not in seen:
                    seen[k] = path + [ni]
                    q.append((ni, ns))
        return seen

    def known_configs(self) -> list[tuple[dict, dict, list]]:
        """Reachable (inputs, state, path) with every state bit known, in a fixed order."""
        out = []
        for (ins, st), path in sorted(self.reachable().items(),
                                      key=lambda kv: (len(kv[1]), str(kv[0]))):
            if any(v is None for v in st):
                continue
            out.append((dict(zip(self.inputs, ins)), dict(zip(self.state_names, st)), path))
        return out

    def network_flips(self, inputs: dict, pin: str, output: str) -> bool:
        """Whether the output's transistor network changes when `pin` alone flips (its
        complement still at the old level): the pin that produces the output's edge."""
        f = self.network[output]
        return f.eval(inputs) != f.eval(dict(inputs, **{pin: 1 - inputs[pin]}))

    def run_events(self, inputs: dict, state: dict, events: list[tuple[str, int]]):
        """Apply single-pin events; return list of (inputs, state, outputs) after each."""
        trace = []
        i, s = dict(inputs), dict(state)
        for pin, val in events:
            ni = dict(i)
            ni[pin] = val
            ni = self.complete(ni)
            s = self.step(i, ni, s)
            i = ni
            trace.append((dict(i), dict(s), self.outputs_of(i, s)))
        return trace


def from_spec(kind: str, pins: dict, lib: dict) -> Behaviour:
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d == "output"]
    funcs = dict(lib.get("functions", {}))
    funcs.update(lib.get("state_function", {}))
    st = None
    if "statetable" in lib:
        S = lib["statetable"]
        st = {"inputs": S["inputs"].split() if isinstance(S["inputs"], str) else list(S["inputs"]),
              "internal": S["internal"], "rows": list(S["table"])}
    return Behaviour(kind=kind, inputs=inputs, outputs=outputs,
                     functions={o: Expr(funcs[o]) for o in outputs},
                     latch=lib.get("latch"), ff=lib.get("ff"), statetable=st,
                     complements=dict(lib.get("complements", {})),
                     network={o: Expr(e) for o, e in lib.get("network", {}).items()})
