import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "bidex"


def imports(source):
    """The bidex modules a module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("bidex."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.ImportFrom) and node.module == "bidex":
            found.update(alias.name for alias in node.names if (PACKAGE / f"{alias.name}.py").is_file())
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("bidex."))
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and node.value.startswith("bidex."):
            found.add(node.value.split(".")[1])
    return found


def graph():
    return {path.stem: imports(path.read_text()) - {path.stem} for path in sorted(PACKAGE.glob("*.py"))}


def cycles(edges):
    """Every strongly connected group of more than one module, and every module that imports itself."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(edges.get(node, ())):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1 or node in edges.get(node, ()):
                groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return groups


def test_no_two_modules_import_each_other():
    edges = graph()
    for module, used in sorted(edges.items()):
        print(f"{module}: {', '.join(sorted(used)) or 'none'}")
    assert cycles(edges) == []


def test_only_the_library_flow_and_the_command_line_import_the_liberty_writer():
    users = sorted(module for module, used in graph().items() if "liberty" in used)
    assert users == ["library"]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, [["a", "b"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}, [["a", "b", "c"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"a"}}, [["a"]]),
])
def test_cycles_are_found_directly_and_round_a_loop(edges, expected):
    assert cycles(edges) == expected


def test_an_import_inside_a_function_counts():
    assert imports("def f():\n    from bidex.pool import Deck\n") == {"pool"}
    assert imports("COMMANDS = {'ecsm': ('bidex.library', 'ecsm_command')}\n") == {"library"}
