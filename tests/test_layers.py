"""The primitives import only the modules below them, read from their import statements."""

import ast
import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# what a primitive may reach in jamlay besides the package itself and the other primitives
BELOW = {"jamlay.tech", "jamlay.sizes", "jamlay.route", "jamlay.pcells", "jamlay.rppd", "jamlay.ngspice"}


def source(root, name):
    """The file of a module or package under root, or None if it is not one."""
    path = Path(root, *name.split("."))
    if path.with_suffix(".py").is_file():
        return path.with_suffix(".py")
    if (path / "__init__.py").is_file():
        return path / "__init__.py"
    return None


def imports(root, name):
    """Every jamlay module that one module imports, at its top or inside a function."""
    path = source(root, name)
    if path is None:
        raise ImportError(f"{name}: no such module under {root}")
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                found |= {".".join(parts[:index]) for index in range(1, len(parts) + 1)}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise ImportError(f"{path}: a relative import climbs above the top package")
                base = package[:len(package) - node.level + 1]
                module = ".".join(base + ([node.module] if node.module else []))
            else:
                module = node.module
            parts = module.split(".")
            found |= {".".join(parts[:index]) for index in range(1, len(parts) + 1)}
            # from a package import a module, as in "from .. import sizes"
            for alias in node.names:
                if source(root, f"{module}.{alias.name}"):
                    found.add(f"{module}.{alias.name}")
    return {module for module in found if module.split(".")[0] == "jamlay"}


def allowed(module):
    return module in BELOW or module in ("jamlay", "jamlay.primitives") or module.startswith("jamlay.primitives.")


def above(root, start):
    """Each module above the primitives that `start` reaches, with the chain of imports that gets there."""
    chains, queue, found = {start: [start]}, [start], {}
    while queue:
        name = queue.pop(0)
        for module in sorted(imports(root, name)):
            if module in chains:
                continue
            chain = chains[name] + [module]
            chains[module] = chain
            if not allowed(module):
                found[module] = " -> ".join(chain)
            elif source(root, module):
                queue.append(module)
    return found


def primitives(root):
    folder = Path(root) / "jamlay" / "primitives"
    return sorted(f"jamlay.primitives.{path.stem}" for path in folder.glob("*.py") if path.stem != "__init__")


PRIMITIVES = primitives(ROOT)


@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_imports(name):
    importlib.import_module(name)


@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_reaches_nothing_above(name):
    assert above(ROOT, name) == {}


def test_every_primitive_is_checked():
    assert {"jamlay.primitives.resistor", "jamlay.primitives.capacitor", "jamlay.primitives.guardring"} \
        <= set(PRIMITIVES)
    assert len(PRIMITIVES) >= 9


# the checker on a package of its own

def package(tmp_path, files):
    for name, text in {"jamlay/__init__.py": "", "jamlay/primitives/__init__.py": "", "jamlay/tech.py": "",
                       "jamlay/sizes.py": "from . import tech\n", **files}.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


CIRCLES = {
    "inside a function": ({"jamlay/cells.py": "", "jamlay/primitives/part.py":
                           "from .. import sizes\n\ndef size():\n    from .. import cells\n"}, "jamlay.cells"),
    "absolute": ({"jamlay/resistance.py": "", "jamlay/primitives/part.py": "import jamlay.resistance\n"},
                 "jamlay.resistance"),
    "from a subpackage": ({"jamlay/tia/__init__.py": "", "jamlay/tia/netlist.py": "",
                           "jamlay/primitives/part.py": "from ..tia.netlist import pick\n"}, "jamlay.tia"),
    "through a module below": ({"jamlay/pelgrom.py": "", "jamlay/rppd.py": "def read():\n    from . import pelgrom\n",
                                "jamlay/primitives/part.py": "from .. import rppd\n"}, "jamlay.pelgrom"),
    "through another primitive": ({"jamlay/capacitance.py": "", "jamlay/primitives/other.py":
                                   "from ..capacitance import read_model\n",
                                   "jamlay/primitives/part.py": "from .other import x\n"}, "jamlay.capacitance"),
}


@pytest.mark.parametrize("files, reached", CIRCLES.values(), ids=CIRCLES.keys())
def test_checker_finds_a_circle(tmp_path, files, reached):
    root = package(tmp_path, files)
    found = above(root, "jamlay.primitives.part")
    assert reached in found, found
    assert found[reached].startswith("jamlay.primitives.part -> ")


def test_checker_passes_a_clean_primitive(tmp_path):
    root = package(tmp_path, {"jamlay/rppd.py": "import math\n", "jamlay/primitives/part.py":
                              "import math\nimport klayout.db as db\nfrom .. import rppd, sizes, tech\n"
                              "from ..sizes import number\n"})
    assert above(root, "jamlay.primitives.part") == {}
    assert imports(root, "jamlay.primitives.part") == {"jamlay", "jamlay.rppd", "jamlay.sizes", "jamlay.tech"}


def test_checker_fails_on_a_garbled_file(tmp_path):
    root = package(tmp_path, {"jamlay/primitives/part.py": "from .. import (sizes\n"})
    with pytest.raises(SyntaxError):
        above(root, "jamlay.primitives.part")


def test_checker_fails_on_a_missing_module(tmp_path):
    root = package(tmp_path, {})
    with pytest.raises(ImportError, match="jamlay.primitives.absent"):
        above(root, "jamlay.primitives.absent")
