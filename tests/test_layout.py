import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "anvet"

# each layer may import its own and those below it, never one above
LAYERS = {"bottom": 0, "benches": 1, "fixed": 2, "ramp": 2, "proof": 3, "peer": 3, "cli": 4}
BOTTOM = {"kit", "corner", "setting", "spice", "jobs", "arcs", "liberty"}


def layer_of(module):
    """The layer of a module named by its parts below the package, such as ("fixed", "delay")."""
    if module[0] in ("cli", "peer"):
        return module[0]
    if module[0] in LAYERS:
        return module[0]
    if module[0] in BOTTOM:
        return "bottom"
    raise AssertionError(f"module {'.'.join(module)} belongs to no layer of the repository layout")


def imported(path):
    """The package modules that one file imports, as parts below the package."""
    own = path.relative_to(PACKAGE).with_suffix("").parts
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = list(own[:len(own) - node.level])
            elif node.module and node.module.split(".")[0] == "anvet":
                base, node.module = [], ".".join(node.module.split(".")[1:]) or None
            else:
                continue
            stem = base + (node.module.split(".") if node.module else [])
            if stem:
                found.append(tuple(stem))
            else:
                found += [(alias.name,) for alias in node.names]
        elif isinstance(node, ast.Import):
            found += [tuple(alias.name.split(".")[1:]) for alias in node.names
                      if alias.name.startswith("anvet.")]
    return [module for module in found if module and module != ("__init__",)]


def modules():
    return sorted(path for path in PACKAGE.rglob("*.py") if path.name != "__init__.py" or path.parent != PACKAGE)


@pytest.mark.parametrize("path", modules(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_no_module_imports_a_layer_above_its_own(path):
    own = layer_of(path.relative_to(PACKAGE).with_suffix("").parts)
    upward = [".".join(module) for module in imported(path) if LAYERS[layer_of(module)] > LAYERS[own]
              or (LAYERS[layer_of(module)] == LAYERS[own] and layer_of(module) != own)]
    assert not upward, f"{path.relative_to(PACKAGE)} imports {', '.join(upward)} from a layer above or beside it"


def test_layer_check_sees_an_upward_import(tmp_path, monkeypatch):
    folder = tmp_path / "anvet" / "benches"
    folder.mkdir(parents=True)
    module = folder / "made_up.py"
    module.write_text("from ..fixed import delay\nfrom ..kit import Arc\n")
    monkeypatch.setitem(globals(), "PACKAGE", tmp_path / "anvet")

    assert imported(module) == [("fixed",), ("kit",)]
    with pytest.raises(AssertionError, match="imports fixed from a layer above"):
        test_no_module_imports_a_layer_above_its_own(module)


def test_every_folder_of_the_layout_is_a_package():
    for folder in ("benches", "fixed", "ramp", "proof"):
        assert (PACKAGE / folder / "__init__.py").exists()
