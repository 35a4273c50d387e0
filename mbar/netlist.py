"""Counting the sg13_hv devices of a SPICE netlist from its text, independently of
ngspice: the `stress` bench checks ngspice's flattened device list against this count
("MBAR design review of the plan", R9: a device search that matches no name must fail,
not pass)."""


from mbar.measure import MeasureError

HV_CELLS = ("sg13_hv_nmos", "sg13_hv_pmos")


def _logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError(f"netlist: a continuation with nothing before it: {s}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _instance_cell(tokens):
    """The cell an X line calls: the last word before its parameters."""
    words = []
    for tok in tokens[1:]:
        if "=" in tok or tok.lower() == "params:":
            break
        words.append(tok)
    if not words:
        raise MeasureError(f"netlist: an instance with no cell: {' '.join(tokens)}")
    return words[-1].lower()


def parse_subckts(texts):
    """{subckt name: [called cell, ...]} and the top-level calls, from netlist texts."""
    defs = {}
    top = []
    for text in texts:
        current = None
        for line in _logical_lines(text):
            low = line.lower()
            tokens = line.split()
            if low.startswith(".subckt"):
                if current is not None:
                    raise MeasureError(f"netlist: nested .subckt {tokens[1]}")
                if len(tokens) < 2:
                    raise MeasureError("netlist: .subckt without a name")
                current = tokens[1].lower()
                if current in defs:
                    raise MeasureError(f"netlist: subcircuit {current} defined twice")
                defs[current] = []
            elif low.startswith(".ends"):
                if current is None:
                    raise MeasureError("netlist: .ends outside a subcircuit")
                current = None
            elif low.startswith("x"):
                cell = _instance_cell(tokens)
                (defs[current] if current is not None else top).append(cell)
        if current is not None:
            raise MeasureError(f"netlist: subcircuit {current} has no .ends")
    return defs, top


def count_hv(texts, top_calls=None):
    """The number of sg13_hv devices that the top level of `texts` instantiates.

    top_calls: the cells that the deck's top level calls (default: the X lines outside
    any subcircuit in `texts`). A call of a cell that is neither sg13_hv, defined here,
    nor a kit device without transistors (cap_cmim, rhigh, rppd, cparasitic) raises
    MeasureError: an unknown cell could hold devices that would go uncounted.
    """
    defs, top = parse_subckts(texts)
    calls = top if top_calls is None else [c.lower() for c in top_calls]
    passive = {"cap_cmim", "rhigh", "rppd", "cparasitic"}
    memo = {}

    def count(cell, stack):
        if cell in HV_CELLS:
            return 1
        if cell in passive:
            return 0
        if cell not in defs:
            raise MeasureError(f"netlist: cell {cell} is not defined")
        if cell in stack:
            raise MeasureError(f"netlist: {cell} instantiates itself")
        if cell not in memo:
            memo[cell] = sum(count(c, stack | {cell}) for c in defs[cell])
        return memo[cell]

    return sum(count(c, frozenset()) for c in calls)
