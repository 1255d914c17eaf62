# Module order of the package
import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "outputtanksizer"
README = ROOT / "README.md"
# the entry point may import any module
ENTRY = "__main__"


class OrderError(Exception):
    pass


def read_ranks(text):
    """Rank of each module from the README's table of module order: | rank | `module` | role |."""
    ranks = {}
    for line in text.splitlines():
        match = re.match(r"^\|\s*(\d+)\s*\|\s*`([A-Za-z_][\w.]*)`\s*\|", line)
        if match:
            name, rank = match.group(2), int(match.group(1))
            if name in ranks:
                raise OrderError(f"the module order names {name} twice")
            ranks[name] = rank
    if not ranks:
        raise OrderError("the README gives no module order")
    return ranks


def module_names(package):
    """Dotted names of the package's modules, relative to the package, by file."""
    names = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[path] = ".".join(parts)
    return names


def resolve(importer, node, known, package_name):
    """Modules of the package that one import statement reaches."""
    found = set()
    if isinstance(node, ast.Import):
        for alias in node.names:
            if alias.name == package_name or alias.name.startswith(package_name + "."):
                found.add(alias.name[len(package_name) + 1:])
        return found & known
    if node.level:
        parts = importer.split(".")[:-1]
        if node.level - 1 > len(parts):
            raise OrderError(f"{importer}: a relative import climbs out of the package")
        parts = parts[:len(parts) - (node.level - 1)] + ([node.module] if node.module else [])
        base = ".".join(parts)
    elif node.module == package_name or (node.module or "").startswith(package_name + "."):
        base = node.module[len(package_name) + 1:]
    else:
        return found
    for alias in node.names:
        whole = f"{base}.{alias.name}" if base else alias.name
        found.add(whole if whole in known else base)
    return found & known


def import_graph(package):
    """Edges from each module to the modules of the same package that it imports anywhere in its file."""
    names = module_names(package)
    known = set(names.values())
    graph = {}
    for path, name in names.items():
        # a package's __init__ counts as the package, and its relative imports start inside it
        importer = name + ".__init__" if path.name == "__init__.py" else name
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, ValueError) as error:
            raise OrderError(f"{path} does not parse: {error}") from None
        edges = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                edges |= resolve(importer, node, known, package.name)
        graph[name] = edges - {name}
    return graph


def unit_of(name):
    return name.split(".")[0] if name else ""


def circles(graph):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target, path + [target])
                if found:
                    return found
        state[node] = "done"
        return None
    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def order_faults(graph, ranks):
    """Every import of a module of the same or a higher rank, and every module without a rank, as text."""
    faults = []
    for importer, targets in sorted(graph.items()):
        unit = unit_of(importer)
        if unit in ("", ENTRY):
            continue
        if unit not in ranks:
            faults.append(f"{importer} has no rank in the module order")
            continue
        for target in sorted(targets):
            other = unit_of(target)
            if other == unit:
                continue
            if other not in ranks:
                faults.append(f"{importer} imports {target}, which has no rank")
            elif ranks[other] >= ranks[unit]:
                faults.append(f"{importer} (rank {ranks[unit]}) imports {target} (rank {ranks[other]})")
    loop = circles(graph)
    if loop:
        faults.append("import circle: " + " -> ".join(loop))
    return faults


# the package

def test_the_package_follows_the_module_order():
    ranks = read_ranks(README.read_text())
    graph = import_graph(PACKAGE)
    for name in sorted(graph):
        print(f"{ranks.get(unit_of(name), '-'):>3} {name:22s} imports {', '.join(sorted(graph[name])) or '-'}")
    faults = order_faults(graph, ranks)
    assert not faults, "\n".join(faults)


def test_the_ranks_run_from_one_without_a_gap():
    ranks = read_ranks(README.read_text())
    assert sorted(ranks.values()) == list(range(1, len(ranks) + 1))


# made-up packages

RANKS = "| rank | module | role |\n|---|---|---|\n| 1 | `base` | x |\n| 2 | `middle` | x |\n| 3 | `top` | x |\n"


def package(tmp_path, files):
    root = tmp_path / "pkg"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    (root / "__init__.py").write_text("")
    return root


def test_a_package_in_order_passes(tmp_path):
    root = package(tmp_path, {"base.py": "import math\n", "middle.py": "from . import base\n",
                              "top.py": "from pkg import middle\n\ndef f():\n    from . import base\n"})
    assert order_faults(import_graph(root), read_ranks(RANKS)) == []


def test_an_upward_import_fails_and_names_the_pair(tmp_path):
    root = package(tmp_path, {"base.py": "def f():\n    from .top import g\n", "middle.py": "",
                              "top.py": "def g():\n    pass\n"})
    faults = order_faults(import_graph(root), read_ranks(RANKS))
    assert any("base (rank 1) imports top (rank 3)" in fault for fault in faults)


def test_an_import_of_the_same_rank_fails(tmp_path):
    root = package(tmp_path, {"base.py": "", "middle.py": "from . import other\n", "other.py": "",
                              "top.py": ""})
    ranks = read_ranks(RANKS + "| 2 | `other` | x |\n")
    assert order_faults(import_graph(root), ranks) == ["middle (rank 2) imports other (rank 2)"]


def test_a_circle_fails(tmp_path):
    root = package(tmp_path, {"sub/__init__.py": "", "sub/a.py": "from . import b\n", "sub/b.py": "from .a import x\n",
                              "base.py": "", "middle.py": "", "top.py": ""})
    faults = order_faults(import_graph(root), read_ranks(RANKS + "| 4 | `sub` | x |\n"))
    assert faults == ["import circle: sub.a -> sub.b -> sub.a"]


def test_a_module_without_a_rank_fails(tmp_path):
    root = package(tmp_path, {"base.py": "", "middle.py": "", "top.py": "", "stray.py": "from . import base\n"})
    assert order_faults(import_graph(root), read_ranks(RANKS)) == ["stray has no rank in the module order"]


def test_a_file_that_does_not_parse_fails(tmp_path):
    root = package(tmp_path, {"base.py": "def f(:\n", "middle.py": "", "top.py": ""})
    with pytest.raises(OrderError, match="base.py does not parse"):
        import_graph(root)


def test_a_readme_without_the_order_fails():
    with pytest.raises(OrderError, match="no module order"):
        read_ranks("# outputtanksizer\n\nno table here\n")
