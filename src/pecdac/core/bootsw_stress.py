from pathlib import Path

from . import render

# Reset and sampling cells of both sides, as the block connects them
STRESS_INSTANCES = (
    ("xresetp", {"in": "vcm", "out": "topp", "en": "reset"}),
    ("xresetn", {"in": "vcm", "out": "topn", "en": "reset"}),
    ("xsamplep", {"in": "inp", "out": "topp", "en": "sample"}),
    ("xsamplen", {"in": "inn", "out": "topn", "en": "sample"}),
)
PAIRS = (("d", "g"), ("d", "s"), ("g", "s"))


def stress_terminals(cell):
    """(instance, device, [(node, node)]) for every MOS device of every cell in the stress bench."""
    found = []
    for instance, connections in STRESS_INSTANCES:
        nodes = {port: connections.get(port, port) for port in cell.ports}
        for device in cell.devices:
            if device.is_cap:
                continue
            named = {end: nodes.get(getattr(device, end), f"{instance}.{getattr(device, end)}") for end in "dgs"}
            pairs = [(named[a], named[b]) for a, b in PAIRS if named[a] != named[b]]
            found.append((instance, device.name, pairs))
    return found


def write_stress(cell, folder):
    instances = [(name, [connections.get(port, port) for port in cell.ports]) for name, connections in STRESS_INSTANCES]
    devices = [device.name for device in cell.devices if not device.is_cap]
    if not devices:
        raise ValueError(f"{cell.name} has no MOS device for the stress bench")
    path = Path(folder) / f"{cell.name.split('_', 1)[1]}_stress.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render.render(render.FOLDER, "bootsw_stress.sp.j2", cell=cell, instances=instances,
                                  devices=devices, terminals=stress_terminals(cell)))
    return path
