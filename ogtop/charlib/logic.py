# ------------------------------------------------------------------
# logic.py          Cell function and side states from transistors
# ------------------------------------------------------------------
import itertools

from . import CharlibError

POWER, GROUND = "VPWR", "VGND"
SUPPLIES = (POWER, GROUND, "VPB", "VNB")


def named(cell, path):
    """The cell, and its netlist where there is one, as an error begins."""
    return f"{path}: {cell}" if path else str(cell)


def evaluate(devices, inputs, values, cell, path=None):
    """Logic level of every net for one input vector, by switch-level evaluation.

    A net pulled to one rail alone takes its level, a net reaching both rails is refused, and a net reaching
    neither is left out. Stages are settled in turn, so a gate driven by an inner net takes that net's level
    once it is known.
    """
    levels = {POWER: 1, GROUND: 0, **dict(zip(inputs, values))}
    vector = dict(zip(inputs, values))
    nets = {net for device in devices for net in (device.drain, device.source, device.gate)}
    for _ in range(len(nets) + 1):
        reached = {}
        for rail, level in ((POWER, 1), (GROUND, 0)):
            seen, todo = {rail}, [rail]
            while todo:
                net = todo.pop()
                for device in devices:
                    gate = levels.get(device.gate)
                    if gate is None or gate != (1 if device.kind == "n" else 0):
                        continue
                    for here, there in ((device.drain, device.source), (device.source, device.drain)):
                        if here == net and there not in seen and there not in SUPPLIES:
                            seen.add(there)
                            todo.append(there)
            for net in seen - {rail}:
                reached.setdefault(net, set()).add(level)
        known = dict(levels)
        for net, found in reached.items():
            if len(found) == 2:
                raise CharlibError(f"{named(cell, path)}: {net} reaches both rails at {vector}")
            known[net] = next(iter(found))
        if known == levels:
            break
        levels = known
    return levels


def truth_table(devices, inputs, output, cell, path=None):
    """Output level for every input vector, inputs taken in the given order, the first as the most significant."""
    table = {}
    for values in itertools.product((0, 1), repeat=len(inputs)):
        levels = evaluate(devices, inputs, values, cell, path)
        if output not in levels:
            raise CharlibError(f"{named(cell, path)}: {output} floats at {dict(zip(inputs, values))}")
        table[values] = levels[output]
    return table


# ------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------
def prime_implicants(minterms, width):
    """Quine-McCluskey: implicants as tuples of 0, 1 or None (either)."""
    current = {tuple(term) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for one, other in itertools.combinations(sorted(current, key=repr), 2):
            differ = [k for k in range(width) if one[k] != other[k]]
            if len(differ) == 1 and None not in (one[differ[0]], other[differ[0]]):
                term = list(one)
                term[differ[0]] = None
                merged.add(tuple(term))
                used |= {one, other}
        primes |= current - used
        current = merged
    return primes


def cover(minterms, width, cell=None, path=None):
    """A small sum of products: essential primes first, then the primes covering most of what is left."""
    primes = sorted(prime_implicants(minterms, width), key=lambda term: (sum(v is not None for v in term), repr(term)))
    left, chosen = set(map(tuple, minterms)), []
    count = len(left)

    def covers(term, minterm):
        return all(v is None or v == bit for v, bit in zip(term, minterm))

    # essential primes
    for minterm in sorted(left, key=repr):
        covering = [term for term in primes if covers(term, minterm)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    left = {m for m in left if not any(covers(term, m) for term in chosen)}

    # The picks stop at one a minterm, and a cover still short then is an error. Each sound pick covers at least
    # one minterm that is left, and a pick that covers none would otherwise repeat without end.
    for _ in range(count - len(chosen)):
        if not left:
            break
        best = max(primes, key=lambda term: (sum(covers(term, m) for m in left),
                                             -sum(v is not None for v in term)))
        chosen.append(best)
        left = {m for m in left if not covers(best, m)}
    if left:
        where = f"{named(cell, path)}: " if cell else ""
        raise CharlibError(f"{where}the cover leaves {len(left)} of {count} minterms uncovered after "
                           f"{len(chosen)} picks")
    return sorted(chosen, key=repr)


def expression(terms, inputs):
    """A sum of products in Liberty syntax."""
    products = []
    for term in terms:
        literals = [name if value else f"!{name}" for name, value in zip(inputs, term) if value is not None]
        products.append("&".join(literals) if literals else "1")
    if not products:
        return "0"
    if len(products) == 1:
        return products[0]
    return "|".join(f"({product})" if "&" in product else product for product in products)


def function(table, inputs, cell=None, path=None):
    """The output as a Liberty function, written as the inverse of the low terms where that is shorter."""
    high = [values for values, level in table.items() if level]
    low = [values for values, level in table.items() if not level]
    direct = expression(cover(high, len(inputs), cell, path), inputs) if high else "0"
    inverse = expression(cover(low, len(inputs), cell, path), inputs) if low else "0"
    def cost(text):
        return sum(text.count(name) for name in inputs) + text.count("!")

    if high and low and cost(inverse) + 1 <= cost(direct):
        return f"!({inverse})" if any(op in inverse for op in "&|") else f"!{inverse}"
    return direct


# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------
def side_states(table, inputs, pin, cell, path=None):
    """States of the other inputs at which the output follows pin, and the sense of the arc."""
    k = inputs.index(pin)
    states, senses = [], set()
    for values, level in sorted(table.items()):
        if values[k] == 1:
            continue
        high = values[:k] + (1,) + values[k + 1:]
        if table[high] != level:
            states.append({name: value for name, value in zip(inputs, values) if name != pin})
            senses.add("positive_unate" if table[high] > level else "negative_unate")
    if not states:
        raise CharlibError(f"{named(cell, path)}: the output does not depend on {pin}")
    return states, senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """A side state as a Liberty condition."""
    return "&".join(name if value else f"!{name}" for name, value in state.items()) or "1"


def quiet_state(tables, inputs, pin):
    """The first state of the other inputs, in binary order, at which an edge of pin leaves every output unchanged,
    or None where there is none.

    Binary order takes the other inputs in the given order, the first as the most significant, so the state with
    all of them low comes first whenever it holds every output.
    """
    k = inputs.index(pin)
    others = [name for name in inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        low = values[:k] + (0,) + values[k:]
        high = values[:k] + (1,) + values[k:]
        if all(table[low] == table[high] for table in tables):
            return dict(zip(others, values))
    return None
