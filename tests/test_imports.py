"""The package's layers: data flows one way, so no module imports a module of a higher layer,
and there is no import circle.  The order is the flow rules -> template -> layout -> GDS ->
checks -> views -> course; `paths` (where outputs lie) is at the bottom."""
import ast
from pathlib import Path

import pytest

PKG = Path(__file__).resolve().parent.parent / "secells"
LAYERS = ["paths", "tech", "draw", "netlist", "check", "char", "views", "course", "flow"]


def module_imports(root: Path = PKG) -> dict[str, set[str]]:
    """secells module (dotted) -> the secells modules it imports (anywhere in its body)."""
    mods = {}
    for f in sorted(root.rglob("*.py")):
        name = ".".join(("secells",) + f.relative_to(root).with_suffix("").parts).removesuffix(".__init__")
        deps = set()
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    raise AssertionError(f"{f}:{node.lineno}: relative import; write `from secells.<layer>...`")
                base = node.module or ""
                if base == "secells" or base.startswith("secells."):
                    # `from secells.check import drc` names the module secells.check.drc
                    for a in node.names:
                        sub = f"{base}.{a.name}"
                        deps.add(sub if (root.parent / (sub.replace(".", "/") + ".py")).exists() else base)
            elif isinstance(node, ast.Import):
                deps |= {a.name for a in node.names if a.name.startswith("secells.")}
        mods[name] = deps - {name}
    return mods


def layer(mod: str) -> int:
    parts = mod.split(".")
    if len(parts) < 2:
        return -1                    # the package itself
    if parts[1] not in LAYERS:
        raise AssertionError(f"{mod}: not in a layer; add its folder to LAYERS in {__file__}")
    return LAYERS.index(parts[1])


def upward_imports(mods: dict[str, set[str]]) -> list[str]:
    return [f"{m} (layer {LAYERS[layer(m)]}) imports {d} (layer {LAYERS[layer(d)]})"
            for m, deps in mods.items() for d in sorted(deps) if layer(d) > layer(m)]


def circles(mods: dict[str, set[str]]) -> list[list[str]]:
    """Every import circle (one per strongly connected group), by Tarjan's algorithm."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in mods.get(v, ()):
            if w not in mods:
                continue
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                on.discard(w)
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                out.append(sorted(group))
    for v in sorted(mods):
        if v not in index:
            visit(v)
    return out


def test_no_module_imports_a_higher_layer():
    bad = upward_imports(module_imports())
    assert not bad, "imports against the flow:\n" + "\n".join(bad)


def test_no_import_circle():
    assert not circles(module_imports())


def test_no_module_over_500_lines():
    long = {str(f.relative_to(PKG)): n for f in PKG.rglob("*.py") if (n := len(f.read_text().splitlines())) > 500}
    assert not long, f"split these by job: {long}"


def test_planted_circle_and_upward_import_are_caught(tmp_path):
    # a copy of the package with a circle planted between two check modules and an upward import
    import shutil
    root = tmp_path / "secells"
    shutil.copytree(PKG, root, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "check" / "drc.py").write_text((root / "check" / "drc.py").read_text()
                                           + "\nfrom secells.check import lvs  # planted\n")
    (root / "check" / "lvs.py").write_text((root / "check" / "lvs.py").read_text()
                                           + "\nfrom secells.check import drc  # planted\n")
    (root / "tech" / "rules.py").write_text((root / "tech" / "rules.py").read_text()
                                            + "\nfrom secells.flow import build  # planted\n")
    mods = module_imports(root)
    assert ["secells.check.drc", "secells.check.lvs"] in circles(mods)
    assert any(s.startswith("secells.tech.rules (layer tech) imports secells.flow.build") for s in upward_imports(mods))


@pytest.mark.parametrize("mod", sorted(module_imports()))
def test_module_in_a_layer(mod):
    layer(mod)
