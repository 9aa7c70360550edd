from ..kit import internal_nodes
from ..spice import Session, cell_deck

NS = 1e-9
MAXIMUM_STEP = 50e-12
PREPARED_LEAD = 0.2 * NS


def loads_for(structure):
    return [f"cload_{p.name.lower()} {p.name.lower()} 0 {{load}}" for p in structure.outputs]


def settled_state(setting, sources, settled, params, title, folder, step=5e-12, maximum_step=MAXIMUM_STEP):
    """Run the preparing edges once and read every net of the cell when they have settled."""
    paths, corner, structure = setting.paths, setting.corner, setting.structure
    deck = cell_deck(paths, corner, structure.name, structure.ports, sources, loads_for(structure), params, title)
    nodes = [f"xdut.{node}" for node in internal_nodes(paths.netlist, structure.name)]
    nodes += [pin.name.lower() for pin in structure.outputs]
    measures = [f"meas tran state_{k} find v({node}) at={settled - 1e-12:.9e}" for k, node in enumerate(nodes)]
    with Session(paths, folder, deck, name="prepare") as session:
        values, _ = session.transient(step, settled, measures, temp=corner.temp, maximum_step=maximum_step)
        seconds = session.cpu_seconds()
    return {node: values[f"state_{k}"] for k, node in enumerate(nodes)}, seconds


def initial_conditions(state, card=".ic"):
    return f"{card} " + " ".join(f"v({node})={value:.9g}" for node, value in state.items())
