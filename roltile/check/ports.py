from roltile.check.pair import of_singles, series
from roltile.check.ring import SUPPLIES
from roltile.check.rules import Result, listed, plural


def ports(block, rows, table):
    """Every label on one net; in a cell named after a group, every terminal of its devices labelled apart.

    A pair's two gates, two drains and source carry five labels, or three where each gate lies on
    the other device's drain, and a mirror's reference and outputs labels other than the ring's supply.
    """
    faults = []
    nets = {}
    for net in block.circuit.each_net():
        for name in block.labels(net.cluster_id):
            nets.setdefault(name, set()).add(net.cluster_id)
    for name, held in sorted(nets.items()):
        if len(held) > 1:
            faults.append(f"label {name} on {len(held)} nets")

    named = block.top.name in table
    if named:
        for row in rows:
            place = row.place()
            devices = row.devices(block)
            terminals = {device.gate for device in devices} | {net for device in devices for net in device.sides}
            unlabelled = [net for net in terminals if not block.labels(net)]
            # the inner node of a switch in series is no terminal of the cell
            if len(devices) == 2 and series(devices):
                unlabelled = [net for net in unlabelled if net not in devices[0].sides & devices[1].sides]
            if unlabelled:
                faults.append(f"{plural(len(unlabelled), 'terminal net')} of the row at {place} without a label")
                continue
            names = {net: block.name(net) for net in terminals}
            if len(devices) == 2 and devices[0].gate != devices[1].gate and not of_singles(block, row, table):
                wanted = 3 if crossed(devices) else 5
                if len(set(names.values())) != wanted:
                    faults.append(f"the pair at {place} has {len(set(names.values()))} labels on its gates, drains and "
                                  f"source where it needs {wanted} ({listed(sorted(set(names.values())))})")
            if len(devices) > 1 and all(device.gate == devices[0].gate for device in devices):
                source = row.loop.net if row.loop else None
                drains = {names[net] for device in devices for net in device.sides if net != source}
                supplied = sorted(drains & set(SUPPLIES.values()))
                if supplied:
                    faults.append(f"the mirror at {place} has a drain labelled {', '.join(supplied)}")

    labels = sum(len(held) for held in nets.values())
    figure = f"{plural(len(nets), 'label')} on {plural(labels, 'net')}"
    if named and not faults:
        figure += f", every terminal of {block.top.name} labelled apart"
    return Result("ports", not faults, figure + "".join(f", {fault}" for fault in faults))


def crossed(devices):
    """Whether each device's gate lies on the other's drain, as in a latch's cross-coupled pair."""
    first, second = devices
    shared = first.sides & second.sides
    return first.gate in second.sides - shared and second.gate in first.sides - shared
