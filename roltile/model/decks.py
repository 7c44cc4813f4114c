import math

from roltile.model.gradient import logical_lines, spice_number
from roltile.model.transfer import ModelError

# the datasheet's bias of one comparator
BIAS_UA = 10.0


def subcircuit_ports(text, name):
    """Ports of the named subcircuit of a netlist, in order."""
    for _, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1:2] == [name]:
            return words[2:]
    raise ModelError(f"no .subckt {name}")


def elements(text):
    """Top-level element lines of a deck as lists of lower-case words, without its .control block and subcircuits."""
    found, inside = [], None
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] in (".control", ".subckt"):
            inside = words[0]
        elif (inside, words[0]) in ((".control", ".endc"), (".subckt", ".ends")):
            inside = None
        elif inside is None and not words[0].startswith("."):
            found.append((number, words))
    return found


def source_current(words, node, where):
    """Current in A that a current source line drives into node."""
    value = words[4] if len(words) > 4 and words[3] == "dc" else words[3] if len(words) > 3 else None
    try:
        current = spice_number(value)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {words[0]} has no DC value that can be read ({value!r})") from None
    positive, negative = words[1:3]
    return (current if node == negative else 0.0) - (current if node == positive else 0.0)


def comparator_bias(text, ports, cell="comparator", current_ua=BIAS_UA):
    """{instance: (its ibias node, the current fed into that node in uA)} of every comparator of a bench deck.

    Each comparator must have an ibias node of its own, reached by nothing but current sources that
    together feed it current_ua, so that every block runs at the bias that its datasheet gives.
    """
    if "ibias" not in ports:
        raise ModelError(f"the ports of {cell} hold no ibias")
    instances, sources, others = {}, [], []
    for number, words in elements(text):
        where = f"line {number}"
        if words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == cell:
                if len(nodes) - 1 != len(ports):
                    raise ModelError(f"{where}: {words[0]} joins {len(nodes) - 1} nodes to the {len(ports)} ports of {cell}")
                instances[words[0]] = nodes[ports.index("ibias")]
                continue
        if words[0].startswith("i"):
            if len(words) < 4:
                raise ModelError(f"{where}: {words[0]} is no current source between two nodes")
            sources.append((where, words))
        else:
            others.append(words)
    if not instances:
        raise ModelError(f"no instance of {cell}")

    faults, found = [], {}
    for node in sorted(set(instances.values())):
        named = [name for name, bias in instances.items() if bias == node]
        if len(named) > 1:
            faults.append(f"ibias node {node} feeds {len(named)} instances of {cell} ({', '.join(named)})")
        feeding = [(where, words) for where, words in sources if node in words[1:3]]
        if not feeding:
            faults.append(f"ibias node {node} of {', '.join(named)} has no current source")
            continue
        reached = [words[0] for words in others if node in words[1:]]
        if reached:
            faults.append(f"ibias node {node} of {', '.join(named)} also reaches {', '.join(reached)}")
        current = sum(source_current(words, node, where) for where, words in feeding) * 1e6
        if not math.isclose(current, current_ua, rel_tol=1e-6):
            faults.append(f"ibias node {node} of {', '.join(named)} is fed {current:.6g} uA, not {current_ua:g} uA")
        for name in named:
            found[name] = (node, current)
    if faults:
        raise ModelError("; ".join(faults))
    return found
