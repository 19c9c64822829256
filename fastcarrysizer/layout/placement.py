"""Order of gate columns along the diffusion rows of a row cell."""

from dataclasses import dataclass

POWER = ("VDD", "VSS")


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    gate: str
    drain: str
    source: str
    width: float
    index: int


@dataclass(frozen=True)
class Slot:
    """One finger in a column, with the nets on its left and right."""
    finger: Finger
    left: str
    right: str


@dataclass(frozen=True)
class Column:
    nmos: Slot | None
    pmos: Slot | None

    @property
    def gate(self):
        slot = self.nmos or self.pmos
        return slot.finger.gate if slot else None

    def slot(self, kind):
        return self.nmos if kind == "n" else self.pmos


def fingers(cell):
    result = []
    for device in cell.devices:
        for index in range(device.fingers):
            drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
            result.append(Finger(device.name, device.kind, device.gate, drain, source, device.width, index))
    return result


def _oriented(finger, left_net):
    if finger.drain == left_net:
        return Slot(finger, finger.drain, finger.source), True
    if finger.source == left_net:
        return Slot(finger, finger.source, finger.drain), True
    return Slot(finger, finger.drain, finger.source), False


def _choices(pool):
    """One representative of each group of interchangeable fingers."""
    seen = set()
    for position, finger in enumerate(pool):
        key = (finger.device, finger.gate, frozenset((finger.drain, finger.source)))
        if key not in seen:
            seen.add(key)
            yield position, finger


def orderings(cell, limit=24, budget=200000):
    """Column orders with the fewest diffusion breaks, best first.

    A column pairs an nmos and a pmos finger on the same gate net where it can. A row whose
    neighbouring fingers share no net gets an empty column, which breaks its diffusion.
    """
    pool = fingers(cell)
    nmos = tuple(finger for finger in pool if finger.kind == "n")
    pmos = tuple(finger for finger in pool if finger.kind == "p")
    found = []
    best = [len(pool) * 2 + 1]
    visits = [0]

    def extend(columns, nleft, pleft, nend, pend, cost):
        visits[0] += 1
        if visits[0] > budget:
            return
        if cost > best[0] + 1:
            return
        if not nleft and not pleft:
            best[0] = min(best[0], cost)
            found.append((cost, tuple(columns)))
            return
        options = []
        for npos, nfinger in _choices(nleft):
            for ppos, pfinger in _choices(pleft):
                if pfinger.gate == nfinger.gate:
                    options.append((npos, nfinger, ppos, pfinger))
        for npos, nfinger in _choices(nleft):
            if not any(pfinger.gate == nfinger.gate for pfinger in pleft):
                options.append((npos, nfinger, None, None))
        for ppos, pfinger in _choices(pleft):
            if not any(nfinger.gate == pfinger.gate for nfinger in nleft):
                options.append((None, None, ppos, pfinger))

        ranked = []
        for npos, nfinger, ppos, pfinger in options:
            nslot, njoin = _oriented(nfinger, nend) if nfinger else (None, True)
            pslot, pjoin = _oriented(pfinger, pend) if pfinger else (None, True)
            broken = (nfinger is not None and nend is not None and not njoin) or \
                     (pfinger is not None and pend is not None and not pjoin)
            ranked.append((broken, npos, nslot, ppos, pslot))
        ranked.sort(key=lambda item: item[0])

        for broken, npos, nslot, ppos, pslot in ranked:
            added = [Column(None, None)] if broken and columns else []
            step = columns + added + [Column(nslot, pslot)]
            nrest = nleft[:npos] + nleft[npos + 1:] if nslot else nleft
            prest = pleft[:ppos] + pleft[ppos + 1:] if pslot else pleft
            extend(step, nrest, prest,
                   nslot.right if nslot else None, pslot.right if pslot else None,
                   cost + 1 + len(added))

    extend([], nmos, pmos, None, None, 0)
    if not found:
        raise PlacementError(f"{cell.name}: no column order found within {budget} steps")
    found.sort(key=lambda item: item[0])
    unique = []
    for cost, columns in found:
        if columns not in unique:
            unique.append(columns)
        if len(unique) == limit:
            break
    return unique


def gap_nets(columns, kind):
    """Net of each diffusion gap of one row, None where the row has no diffusion."""
    nets = []
    for index in range(len(columns) + 1):
        left = columns[index - 1].slot(kind) if index > 0 else None
        right = columns[index].slot(kind) if index < len(columns) else None
        if left and right and left.right != right.left:
            raise PlacementError(f"gap {index} joins {left.right} and {right.left}")
        nets.append(left.right if left else right.left if right else None)
    return nets


def needs_contact(columns, kind, index, cell):
    """A gap inside one island needs no contact when its net joins just the two fingers there."""
    nets = gap_nets(columns, kind)
    net = nets[index]
    if net is None:
        return False
    left = columns[index - 1].slot(kind) if index > 0 else None
    right = columns[index].slot(kind) if index < len(columns) else None
    if not (left and right) or net in cell.ports or net in POWER:
        return True
    uses = 0
    for finger in fingers(cell):
        uses += (finger.drain == net) + (finger.source == net) + (finger.gate == net)
    return uses != 2


def euler_columns(cell):
    """Columns along common Euler trails of the nmos and pmos networks, with the fewest breaks.

    Each network is a graph with nets as nodes and fingers as edges. A column pairs an nmos and
    a pmos finger on one gate where both networks still hold one, so a trail that runs on in both
    rows shares every diffusion gap. The search is over which finger comes next and which way it
    faces.
    """
    pool = fingers(cell)
    classes = {"n": [], "p": []}
    members = {}
    for finger in pool:
        key = (finger.device, finger.gate, frozenset((finger.drain, finger.source)))
        if key not in members:
            members[key] = []
            classes[finger.kind].append(key)
        members[key].append(finger)
    counts = {kind: tuple(len(members[key]) for key in classes[kind]) for kind in "np"}

    def faces(key, end):
        _, _, nets = key
        pair = sorted(nets)
        options = [(pair[0], pair[-1]), (pair[-1], pair[0])] if len(pair) == 2 else [(pair[0], pair[0])]
        joined = [option for option in options if option[0] == end]
        return (joined, False) if joined else (options, end is not None)

    def options(ncounts, pcounts, nend, pend):
        """Next columns from this state, those that run on in both rows first."""
        gates = {classes["n"][i][1] for i, c in enumerate(ncounts) if c} | \
                {classes["p"][i][1] for i, c in enumerate(pcounts) if c}
        found = []
        for gate in sorted(gates):
            nchoices = [i for i, c in enumerate(ncounts) if c and classes["n"][i][1] == gate] or [None]
            pchoices = [i for i, c in enumerate(pcounts) if c and classes["p"][i][1] == gate] or [None]
            for ni in nchoices:
                for pi in pchoices:
                    nfaces, nbreak = faces(classes["n"][ni], nend) if ni is not None else ([(nend, nend)], False)
                    pfaces, pbreak = faces(classes["p"][pi], pend) if pi is not None else ([(pend, pend)], False)
                    nrest = tuple(c - (i == ni) for i, c in enumerate(ncounts))
                    prest = tuple(c - (i == pi) for i, c in enumerate(pcounts))
                    for nface in nfaces:
                        for pface in pfaces:
                            found.append((nbreak or pbreak, (ni, nface, pi, pface, nbreak or pbreak),
                                          nrest, prest, nface[1] if ni is not None else nend,
                                          pface[1] if pi is not None else pend))
        found.sort(key=lambda option: option[0])
        return found

    # depth-first within a budget of breaks, the budget raised until an order fits it; states that
    # cannot finish within a budget are kept, so none is walked twice for the same budget
    failed = set()

    def within(ncounts, pcounts, nend, pend, budget):
        if not any(ncounts) and not any(pcounts):
            return ()
        if (ncounts, pcounts, nend, pend, budget) in failed:
            return None
        for broken, step, nrest, prest, nnext, pnext in options(ncounts, pcounts, nend, pend):
            if broken and budget == 0:
                continue
            tail = within(nrest, prest, nnext, pnext, budget - broken)
            if tail is not None:
                return (step,) + tail
        failed.add((ncounts, pcounts, nend, pend, budget))
        return None

    steps = None
    for budget in range(len(pool) + 1):
        steps = within(counts["n"], counts["p"], None, None, budget)
        if steps is not None:
            break
    used = {key: 0 for key in members}
    columns = []
    for ni, nface, pi, pface, broken in steps:
        slots = []
        for kind, index, face in (("n", ni, nface), ("p", pi, pface)):
            if index is None:
                slots.append(None)
                continue
            key = classes[kind][index]
            finger = members[key][used[key]]
            used[key] += 1
            slots.append(Slot(finger, face[0], face[1]))
        if broken and columns:
            columns.append(Column(None, None))
        columns.append(Column(*slots))
    return tuple(columns)
