import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "citsam"


def imports(path):
    """The citsam modules that a module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "citsam":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("citsam."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("citsam."))
    return found


def graph(folder):
    modules = {path.stem: path for path in folder.glob("*.py")}
    return {name: sorted(imports(path) & set(modules)) for name, path in modules.items()}


def circle(edges):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in edges.get(name, ()):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_of_the_package_imports_back():
    found = circle(graph(PACKAGE))
    assert found is None, f"the modules import one another in a circle: {' -> '.join(found)}"


@pytest.mark.parametrize("edges", [{"report": ["study"], "study": ["report"]},
                                   {"study": ["report"], "report": ["study"]}])
def test_a_circle_of_two_is_found_in_either_order(edges):
    assert set(circle(edges)) == {"report", "study"}


def test_a_circle_through_a_third_module_is_found_and_a_chain_is_not():
    assert circle({"floor": ["floor_runs"], "floor_runs": ["hand_calculation"], "hand_calculation": ["floor"]})
    assert circle({"floor_study": ["floor_report", "floor"], "floor_report": ["floor"], "floor": []}) is None


def test_a_module_that_cannot_be_parsed_fails(tmp_path):
    (tmp_path / "broken.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)
