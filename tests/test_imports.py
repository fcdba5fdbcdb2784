# Import graph tests
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "cornerwatch"

# Stages that the store must not reach
STAGES = {"characterise", "liberty", "report", "mapping", "paths", "inversion", "baseline", "histogram", "cli",
          "bench", "spice", "cluster"}


def imported_modules(path, modules):
    """Package modules that a source file imports, at module level and inside functions."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.ImportFrom) or node.level != 1:
            continue
        if node.module:
            found.add(node.module.split(".")[0])
        else:
            found.update(alias.name for alias in node.names)
    return found & modules


def import_graph():
    paths = {path.stem: path for path in sorted(PACKAGE.glob("*.py"))}
    return {module: imported_modules(path, set(paths)) for module, path in paths.items()}


def find_cycle(graph):
    """One cycle as the modules along it with the first repeated at the end, or None."""
    state, trail = {}, []

    def visit(module):
        state[module] = "open"
        trail.append(module)
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                cycle = visit(target)
                if cycle:
                    return cycle
        trail.pop()
        state[module] = "done"
        return None

    for module in graph:
        if module not in state:
            cycle = visit(module)
            if cycle:
                return cycle
    return None


def reached(graph, start):
    seen, waiting = set(), [start]
    while waiting:
        for target in graph.get(waiting.pop(), ()):
            if target not in seen:
                seen.add(target)
                waiting.append(target)
    return seen


def test_package_has_no_import_cycle():
    graph = import_graph()
    print(f"imports: {len(graph)} modules, {sum(map(len, graph.values()))} imports between them")
    assert "cluster" in graph["spice"], "the function-level import of spice was not seen"
    cycle = find_cycle(graph)
    assert cycle is None, f"modules import each other in a circle: {' -> '.join(cycle)}"


def test_store_reaches_no_stage():
    graph = import_graph()
    stages = sorted(reached(graph, "store") & STAGES)
    print(f"imports: the store reaches {', '.join(sorted(reached(graph, 'store')))}")
    assert not stages, f"the store imports stage {', '.join(stages)}, directly or through another module"


def test_made_up_cycle_is_found_in_either_order():
    graph = {"cli": {"spice"}, "spice": {"ngspice", "cluster"}, "cluster": {"ngspice", "spice"}, "ngspice": set()}
    for order in (list(graph), list(reversed(graph))):
        cycle = find_cycle({module: graph[module] for module in order})
        print(f"imports: from {order[0]} the circle {' -> '.join(cycle)}")
        assert cycle[0] == cycle[-1] and set(cycle) == {"spice", "cluster"}

    print("imports: a longer circle is found from each of its modules, and a tree has none")
    ring = {"baseline": {"report"}, "report": {"liberty"}, "liberty": {"baseline"}}
    for first in ring:
        cycle = find_cycle({first: ring[first], **ring})
        assert cycle[0] == cycle[-1] == first and set(cycle) == set(ring)
    assert find_cycle({"report": {"store", "tables"}, "baseline": {"store", "tables"}, "store": set()}) is None
