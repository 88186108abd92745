import ast
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "bench"
PACKAGE = BENCH / "plux"
SCRIPTS = {path.stem for path in BENCH.glob("*.py")}
MODULES = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}

# Upper floor of the package: the decks of the characterisation, the lane and the canceller, and the lane's
# start-up and eye plot runs
UPPER = {"characterise", "lane_deck", "canceller", "lane_start", "lane_eyes"}


def project_imports(node):
    """(line, name) of every package module or bench script that an import statement names."""
    found = []
    if isinstance(node, ast.Import):
        for alias in node.names:
            words = alias.name.split(".")
            if words[0] == "plux" and len(words) > 1:
                found.append(words[1])
            elif words[0] in SCRIPTS:
                found.append(words[0])
    elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
        words = node.module.split(".")
        if words == ["plux"]:
            found += [alias.name for alias in node.names]
        elif words[0] == "plux":
            found.append(words[1])
        elif words[0] in SCRIPTS:
            found.append(words[0])
    return [(node.lineno, name) for name in found]


def tree(path):
    return ast.parse(path.read_text(), filename=str(path))


def imports_of(path):
    return [found for node in ast.walk(tree(path)) for found in project_imports(node)]


def package_graph():
    return {name: {imported for _, imported in imports_of(PACKAGE / f"{name}.py")} for name in MODULES}


def test_the_floors_name_real_modules():
    assert UPPER <= MODULES
    assert {"codes", "parts", "slicers", "training", "lane_measure", "corners", "clock_path", "sum_offset",
            "slicer_deck", "spread", "tx_lane", "channel", "canceller_study", "delay_stage", "tap_weight",
            "slicer_offset", "rx_input"} <= MODULES - UPPER


def test_ground_floor_never_imports_an_upper_module_or_a_script():
    wrong = [f"{name} imports {imported} (line {line})"
             for name in sorted(MODULES - UPPER) for line, imported in imports_of(PACKAGE / f"{name}.py")
             if imported in UPPER or imported in SCRIPTS - MODULES]
    assert wrong == []


def test_package_never_imports_a_script():
    wrong = [f"{name} imports {imported}" for name, imported_set in package_graph().items()
             for imported in imported_set if imported not in MODULES]
    assert wrong == []


def test_scripts_import_the_package_and_never_each_other():
    wrong = [f"{path.name} imports {imported} (line {line})"
             for path in sorted(BENCH.glob("*.py")) for line, imported in imports_of(path) if imported not in MODULES]
    assert wrong == []


def test_package_imports_form_no_circle():
    graph = package_graph()
    done, visiting = set(), []

    def visit(name):
        assert name not in visiting, " -> ".join(visiting[visiting.index(name):] + [name])
        if name in done:
            return
        visiting.append(name)
        for imported in sorted(graph[name]):
            visit(imported)
        visiting.pop()
        done.add(name)

    for name in sorted(graph):
        visit(name)


def test_no_import_inside_a_function():
    wrong = []
    for path in sorted([*BENCH.glob("*.py"), *PACKAGE.glob("*.py")]):
        for node in ast.walk(tree(path)):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
                for inner in ast.walk(node):
                    if isinstance(inner, (ast.Import, ast.ImportFrom)):
                        wrong.append(f"{path.relative_to(BENCH)}:{inner.lineno}")
    assert wrong == []


def test_layering_check_catches_a_bad_module(tmp_path):
    bad = tmp_path / "bad.py"
    bad.write_text("from plux import codes\nfrom plux.lane_deck import deck\nimport lane\n\n\ndef late():\n"
                   "    from plux import characterise\n")
    assert [name for _, name in imports_of(bad)] == ["codes", "lane_deck", "lane", "characterise"]
