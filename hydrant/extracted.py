# ---------------------------------------------------------------------------
# extracted.py : net names of a netlist from signoff extract
# ---------------------------------------------------------------------------


def net_name(node):
    """The net of a node of an extracted netlist, whose pieces Magic names NET__piece."""
    return node.split("__", 1)[0]
