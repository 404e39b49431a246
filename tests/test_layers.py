"""Import layers of char, bench and model."""

import ast
import sys

import pytest

from tests.conftest import ROOT

LAYERS = ("char", "bench", "model")


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(p): p for p in sorted((ROOT / "monodel").rglob("*.py"))}


def imported(name):
    """Return every module a monodel module imports, at its top or inside a function."""
    path = MODULES[name]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([node.module] if node.module else []))
            # Count a name taken from a package as its module where one exists
            for alias in node.names:
                full = f"{base}.{alias.name}"
                out.add(full if full in MODULES else base)
    return out


def layer(name):
    parts = name.split(".")
    return parts[1] if parts[0] == "monodel" and len(parts) > 1 and parts[1] in LAYERS else None


def edges():
    """Return {(layer, layer): [module pairs]} for imports that cross from one layer to another."""
    out = {}
    for name in MODULES:
        for target in sorted(imported(name)):
            a, b = layer(name), layer(target)
            if a and b and a != b:
                out.setdefault((a, b), []).append(f"{name} -> {target}")
    return out


def test_char_bench_and_model_form_no_cycle():
    found = edges()
    for (a, b), pairs in sorted(found.items()):
        print(f"{a} -> {b}: {', '.join(pairs)}")

    # Close the layer graph, then keep every edge whose far end leads back
    reach = {a: {b for x, b in found if x == a} for a in LAYERS}
    for _ in LAYERS:
        for a in LAYERS:
            reach[a] |= {c for b in reach[a] for c in reach[b]}
    cyclic = [pair for (a, b), pairs in sorted(found.items()) if a in reach[b] for pair in pairs]
    assert not cyclic, "imports in a cycle of layers: " + "; ".join(cyclic)


@pytest.mark.parametrize("name, allowed", [("monodel.spice", ("monodel.kits",)), ("monodel.netlist", ())])
def test_runner_and_reader_sit_below_the_layers(name, allowed):
    found = imported(name)
    print(name, "imports", sorted(found))
    assert not [m for m in found if layer(m)], f"{name} imports char, bench or model"
    own = [m for m in found if m.split(".")[0] == "monodel"]
    assert all(any(m == a or m.startswith(a + ".") for a in allowed) for m in own), f"{name} imports {own}"
    assert all(m.split(".")[0] in sys.stdlib_module_names for m in found if m not in own)
