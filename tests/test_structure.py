import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "bidex"

# Modules directly under bidex/ are the commands, on top. Cellaware and flow share a rank, so neither may import
# the other.
RANKS = {"base": 0, "timing": 1, "cellaware": 2, "flow": 2, "top": 3}


def module_name(dotted):
    """The module a dotted bidex name stands for, as its path under the package, or None for any other name."""
    parts = dotted.split(".")
    if parts[0] != "bidex" or len(parts) < 2:
        return None
    if not PACKAGE.joinpath(*parts[1:]).with_suffix(".py").is_file():
        return None
    return ".".join(parts[1:])


def imports(source):
    """The bidex modules a module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "bidex":
            found.add(module_name(node.module))
            found.update(module_name(f"{node.module}.{alias.name}") for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(module_name(alias.name) for alias in node.names)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            found.add(module_name(node.value))
    return found - {None}


def graph():
    edges = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        if path.name != "__init__.py":
            module = ".".join(path.relative_to(PACKAGE).with_suffix("").parts)
            edges[module] = imports(path.read_text()) - {module}
    return edges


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


def layer(module):
    return module.split(".")[0] if "." in module else "top"


def order_problems(edges):
    """Imports from a higher layer or between cellaware and flow, then every import circle."""
    problems = []
    for module, used in sorted(edges.items()):
        for other in sorted(used):
            mine, theirs = RANKS[layer(module)], RANKS[layer(other)]
            if theirs > mine:
                problems.append(f"{module} imports {other} from a higher layer")
            elif theirs == mine and layer(other) != layer(module):
                problems.append(f"{module} imports {other} from the layer beside it")
    problems += [f"import circle of {', '.join(group)}" for group in cycles(edges)]
    return problems


def test_no_two_modules_import_each_other():
    edges = graph()
    for module, used in sorted(edges.items()):
        print(f"{module}: {', '.join(sorted(used)) or 'none'}")
    assert cycles(edges) == []


def test_only_the_library_flow_and_the_command_line_import_the_liberty_writer():
    users = sorted(module for module, used in graph().items() if "timing.liberty" in used)
    assert users == ["timing.library"]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, [["a", "b"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}, [["a", "b", "c"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"a"}}, [["a"]]),
])
def test_cycles_are_found_directly_and_round_a_loop(edges, expected):
    assert cycles(edges) == expected


def test_imports_run_from_the_commands_down_to_the_base():
    edges = graph()
    assert {layer(module) for module in edges} <= RANKS.keys()
    assert order_problems(edges) == []


@pytest.mark.parametrize("edges, expected", [
    ({"timing.arcs": {"cellaware.switch"}}, ["timing.arcs imports cellaware.switch from a higher layer"]),
    ({"cellaware.switch": {"timing.arcs"}}, []),
    ({"base.kit": {"timing.model"}}, ["base.kit imports timing.model from a higher layer"]),
    ({"timing.model": {"base.kit"}}, []),
    ({"timing.library": {"pending"}}, ["timing.library imports pending from a higher layer"]),
    ({"flow.paths": {"cellaware.matrix"}}, ["flow.paths imports cellaware.matrix from the layer beside it"]),
    ({"cellaware.matrix": {"flow.paths"}}, ["cellaware.matrix imports flow.paths from the layer beside it"]),
    ({"flow.paths": {"timing.arcs"}}, []),
    ({"qa": {"base.kit", "cellaware.matrix", "flow.paths", "pending", "timing.library"}}, []),
    ({"qa": {"pending"}, "pending": {"qa"}}, ["import circle of pending, qa"]),
])
def test_imports_against_the_layers_and_circles_are_found(edges, expected):
    assert order_problems(edges) == expected


def test_an_import_inside_a_function_counts():
    assert imports("def f():\n    from bidex.base.pool import Deck\n") == {"base.pool"}
    assert imports("def f():\n    from bidex.base import pool\n") == {"base.pool"}
    assert imports("COMMANDS = {'ecsm': ('bidex.timing.library', 'ecsm_command')}\n") == {"timing.library"}
