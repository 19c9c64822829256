"""Row cells on the kit's CoreSite: one nmos row over VSS, one pmos row under VDD."""

import copy
import dataclasses
import math
import random
from dataclasses import dataclass

import klayout.db as db

from fastcarrysizer.layout import placement
from fastcarrysizer.layout.router import CONT, KEEPOUT, M1, M2, POLY, Box, RouteError, Router, Rules, Terminal

DBU = 0.001
POWER = placement.POWER


class LayoutError(RuntimeError):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def _grid_up(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def _grid_down(value, grid=0.005):
    return round(math.floor(round(value / grid, 6)) * grid, 4)


@dataclass
class Rows:
    """Vertical numbers of a row cell, from the template and the kit's rules."""
    height: float
    rail_half: float
    tap_half: float
    nmos_bottom: float
    nmos_top_limit: float
    pmos_top: float
    pmos_bottom_limit: float
    psd_bottom: float
    psd_top: float
    tap_psd_half: float
    nwell_bottom: float
    nwell_top: float


def rows(template):
    rules, row = template.rules, template.row
    tap_half = row.tap_height / 2
    tap_psd_half = tap_half + rules["pSD_c1"]
    psd_top = row.height - tap_half - rules["pSD_d1"]
    result = Rows(
        height=row.height,
        rail_half=row.rail_width / 2,
        tap_half=tap_half,
        nmos_bottom=snap(max(tap_psd_half + rules["pSD_j"], tap_half + rules["Act_b"])),
        nmos_top_limit=snap(row.nwell_bottom - rules["NW_d"]),
        pmos_top=snap(min(psd_top - rules["pSD_i"], row.height - tap_half - rules["Act_b"])),
        pmos_bottom_limit=snap(max(row.nwell_bottom + rules["NW_c"], row.psd_bottom + rules["pSD_c"])),
        psd_bottom=row.psd_bottom,
        psd_top=snap(psd_top),
        tap_psd_half=snap(tap_psd_half),
        nwell_bottom=row.nwell_bottom,
        nwell_top=snap(row.height + tap_half + rules["NW_e"]),
    )
    if result.psd_bottom < result.nmos_top_limit + rules["pSD_j"] - 1e-6:
        raise LayoutError("pSD band starts too close to the nmos gates")
    return result


@dataclass(frozen=True)
class Span:
    """The widths that the fingers of one device group may take in a kept skeleton."""
    group: str
    least: float
    widest: float


class Plan:
    """Columns of one ordering placed on x, with the Activ of every gap and finger.

    With spans (device name to Span), the plan is a skeleton's: its fingers are drawn at their widest,
    every gap is as wide as any width inside the spans needs, and a diffusion joins its wiring inside
    the Activ of the least widths, so that stretched() can set any width of the spans without moving
    a wire.
    """

    def __init__(self, cell, columns, template, frame=None, spans=None):
        rules = template.rules
        self.cell = cell
        self.columns = columns
        self.template = template
        self.spans = spans
        self.dogbone = snap(rules["Cnt_a"] + 2 * rules["Cnt_c"])
        self.frame = frame or RowFrame(template)
        self.rows = self.frame.rows
        self.cont = rules["Cnt_a"]
        self.cont_space = rules["Cnt_b"]
        self.activ_enclosure = rules["Cnt_c"]
        self.gate_length = rules["Gat_a"]
        self.pitch = snap(self.gate_length + 2 * rules["Cnt_f"] + self.cont)
        self.reach = self.activ_enclosure + self.cont / 2
        if self.pitch - 2 * self.reach < rules["Act_b"] - 1e-6:
            raise LayoutError("gate pitch leaves less than the Activ spacing at a break")
        if abs(template.sizing.length - self.gate_length) > 1e-6:
            raise LayoutError(f"channel length {template.sizing.length} differs from the kit's "
                              f"GatPoly width {self.gate_length}")

        self.ys = [snap(k * template.row.route_pitch_y)
                   for k in range(int(self.rows.height / template.row.route_pitch_y) + 1)]
        self.ys = sorted(set(self.ys) | set(self.frame.extra_ys(self)))
        self.contacts = {kind: [placement.needs_contact(columns, kind, index, cell)
                                for index in range(len(columns) + 1)] for kind in "np"}
        self.nets = {kind: placement.gap_nets(columns, kind) for kind in "np"}
        self.gap_height = {kind: [self._gap_height(kind, index) for index in range(len(columns) + 1)]
                           for kind in "np"}
        if spans is not None:
            self._check_spans()
            self.least_height = {kind: [self._gap_height(kind, index, least=True)
                                        for index in range(len(columns) + 1)] for kind in "np"}
        self._space_gaps()
        self.width, self.x0 = self.frame.span(self.offsets[-1], self.reach)

        nmos_top = self.rows.nmos_bottom + max(max(self.gap_height["n"]), self._widest("n"))
        pmos_bottom = self.rows.pmos_top - max(max(self.gap_height["p"]), self._widest("p"))
        self.rows = self.frame.fit(nmos_top, pmos_bottom)
        if nmos_top > self.rows.nmos_top_limit + 1e-6 or pmos_bottom < self.rows.pmos_bottom_limit - 1e-6:
            raise LayoutError(f"{cell.name}: fingers too wide for one row "
                              f"(nmos to {nmos_top:.3f}, pmos from {pmos_bottom:.3f} um)")
        self.band = (snap(nmos_top + rules["Cnt_e"] + self.cont / 2),
                     snap(pmos_bottom - rules["Cnt_e"] - self.cont / 2))
        self.nmos_top = nmos_top
        self.pmos_bottom = pmos_bottom
        # the band's own edges join the grid, so that gate contacts of neighbouring columns
        # can sit a contact pad apart in y
        self.ys = sorted(set(self.ys) | set(self.band))

    def _space_gaps(self):
        """Room added to a gap beside a gate whose Activ steps there, and the x of every gap from the first.

        A contacted gap whose Activ is taller than a finger beside it (a wider neighbour, or a dogbone
        for the contacts of a narrow finger) steps up inside the gap. The contacts need their Activ
        enclosure over the gap's whole height, so that step cannot move, and the gate on that side
        is moved away instead until it keeps the poly to Activ spacing. A gap without contacts has
        its step placed between the gates (see finger_span) and grows only if both rules cannot fit.
        """
        count = len(self.columns)
        self.room = {"left": [0.0] * (count + 1), "right": [0.0] * (count + 1)}
        for index in range(count + 1):
            for kind in "np":
                need = self._need(kind, index) if self.spans is None else self._need_in_spans(kind, index)
                for side, extra in need.items():
                    self.room[side][index] = max(self.room[side][index], extra, 0.0)
        self.offsets = [0.0]
        for index in range(count):
            self.offsets.append(snap(self.offsets[-1] + self.room["right"][index] + self.pitch
                                     + self.room["left"][index + 1]))

    def _neighbours(self, kind, index):
        sides = (("left", index - 1), ("right", index))
        return {side: self.columns[position].slot(kind) for side, position in sides
                if 0 <= position < len(self.columns) and self.columns[position].slot(kind)}

    def _need(self, kind, index):
        """Room that each side of a gap needs for the widths drawn."""
        rules = self.template.rules
        room = snap(self.pitch / 2 - self.gate_length / 2 - self.reach)
        between = snap(self.pitch - self.gate_length)
        height = self.gap_height[kind][index]
        widths = {side: slot.finger.width for side, slot in self._neighbours(kind, index).items()}
        if self.contacts[kind][index]:
            return {side: _grid_up(rules["Gat_d"] - room) for side, width in widths.items()
                    if width < height - 1e-9}
        if len(widths) == 2 and abs(widths["left"] - widths["right"]) > 1e-9:
            narrow = min(widths, key=widths.get)
            return {narrow: _grid_up(rules["Gat_d"] + rules["Act_c"] - between)}
        return {}

    def _need_in_spans(self, kind, index):
        """Room that each side of a gap needs for any widths inside the spans.

        Fingers of one group always have one width, so only a contact's dogbone can step their
        Activ, while a finger beside another group's may be the narrower one whatever its side.
        """
        rules = self.template.rules
        room = snap(self.pitch / 2 - self.gate_length / 2 - self.reach)
        between = snap(self.pitch - self.gate_length)
        spans = {side: self.spans[slot.finger.device] for side, slot in self._neighbours(kind, index).items()}
        need = {}
        for side, span in spans.items():
            others = [other for name, other in spans.items() if name != side and other.group != span.group]
            if self.contacts[kind][index]:
                taller = max([self.dogbone] + [other.widest for other in others])
                if span.least < taller - 1e-9:
                    need[side] = _grid_up(rules["Gat_d"] - room)
            elif others and span.least < others[0].widest - 1e-9:
                need[side] = _grid_up(rules["Gat_d"] + rules["Act_c"] - between)
        return need

    def _check_spans(self):
        for column in self.columns:
            for slot in (column.nmos, column.pmos):
                if not slot:
                    continue
                span = self.spans.get(slot.finger.device)
                if span is None:
                    raise LayoutError(f"{self.cell.name}: {slot.finger.device} has no span of widths")
                if abs(slot.finger.width - span.widest) > 1e-9 or span.least > span.widest + 1e-9:
                    raise LayoutError(f"{self.cell.name}: {slot.finger.device} is drawn at {slot.finger.width} um, "
                                      f"not at the widest of {span.least} to {span.widest} um")

    def stretched(self, widths):
        """The plan with every finger at its width of widths (device name to um); no gap or row moves."""
        if self.spans is None:
            raise LayoutError(f"{self.cell.name}: only a skeleton's plan can be stretched")
        plan = copy.copy(self)
        columns = []
        for column in self.columns:
            slots = []
            for slot in (column.nmos, column.pmos):
                if slot:
                    device, span = slot.finger.device, self.spans[slot.finger.device]
                    width = widths.get(device)
                    if width is None:
                        raise LayoutError(f"{self.cell.name}: no width for {device}")
                    if not span.least - 1e-9 <= width <= span.widest + 1e-9:
                        raise LayoutError(f"{self.cell.name}: {device} at {width} um lies outside its "
                                          f"skeleton's {span.least} to {span.widest} um")
                    slot = dataclasses.replace(slot, finger=dataclasses.replace(slot.finger, width=width))
                slots.append(slot)
            columns.append(placement.Column(*slots))
        plan.columns = tuple(columns)
        plan.gap_height = {kind: [plan._stretched_height(kind, index) for index in range(len(columns) + 1)]
                           for kind in "np"}
        for kind in "np":
            for index in range(len(columns) + 1):
                if plan.gap_height[kind][index] < self.least_height[kind][index] - 1e-9:
                    raise LayoutError(f"{self.cell.name}: gap {index} of the {kind}mos row is lower than "
                                      f"its skeleton's least")
                for side, extra in plan._need(kind, index).items():
                    if extra > self.room[side][index] + 1e-9:
                        raise LayoutError(f"{self.cell.name}: gap {index} of the {kind}mos row needs "
                                          f"{extra} um on its {side}, and its skeleton has {self.room[side][index]}")
        if plan.rows.nmos_bottom + max(plan.gap_height["n"] + [plan._widest("n")]) > self.nmos_top + 1e-9 or \
                plan.rows.pmos_top - max(plan.gap_height["p"] + [plan._widest("p")]) < self.pmos_bottom - 1e-9:
            raise LayoutError(f"{self.cell.name}: a stretched finger leaves its skeleton's row")
        return plan

    def _stretched_height(self, kind, index):
        """Activ height at a gap of a stretched plan: the wider neighbour, or the dogbone of a contact."""
        widths = [slot.finger.width for slot in self._neighbours(kind, index).values()]
        if not widths:
            return 0.0
        if not self.contacts[kind][index]:
            return min(widths)
        return max(max(widths), self.dogbone)

    def gap_x(self, index):
        return snap(self.x0 + self.offsets[index])

    def gate_x(self, index):
        return snap(self.x0 + self.offsets[index] + self.room["right"][index] + self.pitch / 2)

    def finger_span(self, kind, index):
        """x of the Activ of a column's finger, from gap to gap.

        Beside a gap without contacts whose other finger is narrower, the finger's Activ stops
        the poly to Activ spacing past the narrower gate. Its own gate keeps the kit's source
        and drain extension there.
        """
        rules = self.template.rules
        slot = self.columns[index].slot(kind)
        half_gate = self.gate_length / 2
        left, right = self.gap_x(index) - self.reach, self.gap_x(index + 1) + self.reach
        for gap, position in ((index, index - 1), (index + 1, index + 1)):
            if self.contacts[kind][gap] or not 0 <= position < len(self.columns):
                continue
            other = self.columns[position].slot(kind)
            if not other or other.finger.width >= slot.finger.width - 1e-9:
                continue
            if position < index:
                left = _grid_up(self.gate_x(position) + half_gate + rules["Gat_d"])
                extension = self.gate_x(index) - half_gate - left
            else:
                right = _grid_down(self.gate_x(position) - half_gate - rules["Gat_d"])
                extension = right - self.gate_x(index) - half_gate
            if extension < rules["Act_c"] - 1e-6:
                raise LayoutError(f"{self.cell.name}: {slot.finger.device} keeps {extension:.3f} um of "
                                  f"diffusion past its gate, under the kit's {rules['Act_c']} um")
        return snap(left), snap(right)

    def _widest(self, kind):
        widths = [column.slot(kind).finger.width for column in self.columns if column.slot(kind)]
        return max(widths, default=0.0)

    def _gap_height(self, kind, index, least=False):
        """Activ height at a gap: the wider neighbour, grown where a contact needs a routing node.

        least takes every neighbour at the least width of its span.
        """
        neighbours = [self.columns[position].slot(kind) for position in (index - 1, index)
                      if 0 <= position < len(self.columns)]
        widths = [self.spans[slot.finger.device].least if least else slot.finger.width
                  for slot in neighbours if slot]
        if not widths:
            return 0.0
        height = max(widths)
        if not self.contacts[kind][index]:
            # the fingers' own Activ meets across a gap without contacts
            return min(widths)
        height = max(height, self.cont + 2 * self.activ_enclosure)
        while not self._contact_nodes(kind, height):
            height = snap(height + 0.005)
        return height

    def _contact_nodes(self, kind, height):
        low, high = self.activ_span(kind, height)
        return [y for y in self.ys if low + self.reach - 1e-6 <= y <= high - self.reach + 1e-6]

    def activ_span(self, kind, height):
        if kind == "n":
            return self.rows.nmos_bottom, snap(self.rows.nmos_bottom + height)
        return snap(self.rows.pmos_top - height), self.rows.pmos_top


class RowFrame:
    """Frame of a row cell: the site grid in x and the band edges of the kit's cells in y."""

    def __init__(self, template):
        self.template = template
        self.rows = rows(template)

    def span(self, columns_width, reach):
        """Cell width and the x of the first gap, for columns of this total width."""
        row = self.template.row
        site = row.site_width
        width = snap(math.ceil((columns_width + 2 * reach + 2 * row.edge_margin_activ) / site - 1e-9) * site)
        return width, snap((width - columns_width) / 2)

    def fit(self, nmos_top, pmos_bottom):
        return self.rows

    def extra_ys(self, plan):
        return []


def _router_rules(template):
    rules = template.rules
    m1_pad = (rules["V1_a"] / 2 + rules["V1_c"], rules["V1_a"] / 2 + rules["V1_c1"])
    m2_pad = (rules["V1_a"] / 2 + rules["Mn_c"], rules["V1_a"] / 2 + rules["Vn_c1"])
    return Rules(width={M1: rules["M1_a"], M2: rules["Mn_a"], POLY: rules["Gat_a"]},
                 space={M1: rules["M1_b"], M2: rules["Mn_b"], POLY: rules["Gat_b"], CONT: rules["Cnt_b"]},
                 via_size=rules["V1_a"], via_space=rules["V1_b"],
                 via_pad={M1: m1_pad, M2: m2_pad})


class Wiring:
    """One routing attempt over a plan."""

    def __init__(self, plan):
        self.plan = plan
        template, rules = plan.template, plan.template.rules
        self.rules = rules
        width, height = plan.width, plan.rows.height
        self.offset = snap(plan.pitch - rules["Gat_a"] / 2 - rules["Gat_b"] - self.poly_pad)
        xs = set()
        for index in range(len(plan.columns) + 1):
            xs.add(plan.gap_x(index))
        for index, column in enumerate(plan.columns):
            if column.gate:
                for shift in (-self.offset, 0.0, self.offset):
                    xs.add(snap(plan.gate_x(index) + shift))
        site = template.row.site_width
        self.tracks = [snap(number * site) for number in range(1, round(width / site))]
        xs.update(self.tracks)
        self.xs = sorted(xs)
        margin = template.row.edge_margin_metal1
        rail = plan.rows.rail_half
        inset = rules["Mn_b"] / 2
        self.bounds = {M1: Box(margin, -rail, width - margin, height + rail),
                       M2: Box(inset, inset, width - inset, height - inset),
                       POLY: Box(-1.0, -1.0, width + 1.0, height + 1.0)}
        self.router = self.make_router()
        self.rails = {"VSS": Box(0.0, -rail, width, rail), "VDD": Box(0.0, height - rail, width, height + rail)}
        for net, box in self.rails.items():
            self.router.add_fixed(net, M1, box)
        self.gate_lines = self._gate_lines()
        for net, box in self.gate_lines:
            self.router.add(net, POLY, box, fixed=True)
        self.terminals = self._terminals()

    @property
    def pin_half(self):
        return self.rules["M1_a"] / 2

    def make_router(self):
        return Router(self.xs, self.plan.ys, _router_rules(self.plan.template), self.bounds)

    @property
    def poly_pad(self):
        return self.rules["Cnt_a"] / 2 + self.rules["Cnt_d"]

    def _gate_lines(self):
        plan, rules = self.plan, self.rules
        endcap, half = rules["Gat_c"], rules["Gat_a"] / 2
        lines = []
        for index, column in enumerate(plan.columns):
            if not column.gate:
                continue
            x = plan.gate_x(index)
            bottom = top = None
            if column.nmos:
                bottom = plan.rows.nmos_bottom - endcap
                top = plan.rows.nmos_bottom + column.nmos.finger.width + endcap
            if column.pmos:
                top = plan.rows.pmos_top + endcap
                bottom = bottom if bottom is not None else plan.rows.pmos_top - column.pmos.finger.width - endcap
            low_pad, high_pad = plan.band[0] - self.poly_pad, plan.band[1] + self.poly_pad
            bottom, top = min(bottom, low_pad), max(top, high_pad)
            lines.append((column.gate, Box(snap(x - half), snap(bottom), snap(x + half), snap(top))))
        return lines

    def _terminals(self):
        plan, router = self.plan, self.router
        cont_half = self.rules["Cnt_a"] / 2
        pad_half = cont_half + self.rules["M1_c1"]
        m1_half = self.rules["M1_a"] / 2
        xs = {x: index for index, x in enumerate(self.xs)}
        terminals = []
        for kind in "np":
            for index, net in enumerate(plan.nets[kind]):
                if net is None or not plan.contacts[kind][index]:
                    continue
                x = plan.gap_x(index)
                nodes, pads = [], {}
                # a skeleton joins a diffusion where the Activ of the least widths still reaches
                height = plan.gap_height[kind][index] if plan.spans is None else plan.least_height[kind][index]
                for y in plan._contact_nodes(kind, height):
                    node = (M1, xs[x], plan.ys.index(y))
                    nodes.append(node)
                    pads[node] = [(M1, Box.around(x, y, m1_half, pad_half)),
                                  (CONT, Box.around(x, y, cont_half, cont_half))]
                rows = frozenset(plan.ys.index(y) for y in plan._contact_nodes(kind, plan.gap_height[kind][index]))
                terminals.append(Terminal(net, "diffusion", nodes, pads, rows=rows))
        low, high = plan.band
        for index, column in enumerate(plan.columns):
            if not column.gate:
                continue
            nodes, pads = [], {}
            for shift in (0.0, -self.offset, self.offset):
                x = snap(plan.gate_x(index) + shift)
                for iy, y in enumerate(plan.ys):
                    if low - 1e-6 <= y <= high + 1e-6:
                        node = (M1, xs[x], iy)
                        nodes.append(node)
                        pads[node] = [(M1, Box.around(x, y, m1_half, pad_half)),
                                      (POLY, Box.around(x, y, self.poly_pad, self.poly_pad)),
                                      (CONT, Box.around(x, y, cont_half, cont_half))]
            terminals.append(Terminal(column.gate, "gate", nodes, pads))
        for net in plan.cell.ports:
            if net not in POWER:
                terminals.append(self._pin(net, xs))
        return terminals

    def pin_places(self):
        """The x of every line a pin bar may stand on, and the span of y that holds its middle."""
        return self.tracks, self.plan.band

    def _pin(self, net, xs):
        """A port's pin: a Metal1 bar of the pin length on a routing track of the block.

        The block's Metal2 tracks lie on the site pitch and its Metal1 tracks on a ninth of the
        row height, so a bar on a site line that is longer than that ninth always offers an
        access point in any placement and flip. No Metal2 comes near the bar, so that a via
        can land on it.
        """
        plan, row = self.plan, self.plan.template.row
        m1_half = self.rules["M1_a"] / 2
        bar_half = self.pin_half
        via_half = self.rules["V1_a"] / 2 + self.rules["Mn_c"]
        steps = math.ceil(row.pin_min_length / row.route_pitch_y - 1e-6)
        tracks, (low, high) = self.pin_places()
        nodes, pads = [], {}
        for x in tracks:
            for iy, y in enumerate(plan.ys):
                first = iy - steps // 2
                last = first + steps
                # rows added inside the band can crowd the steps, so the bar runs on to the pin length
                while 0 <= first and last < len(plan.ys) and \
                        plan.ys[last] - plan.ys[first] + 2 * m1_half < row.pin_min_length - 1e-6:
                    last += 1
                if not low - 1e-6 <= y <= high + 1e-6 or first < 0 or last >= len(plan.ys):
                    continue
                bottom, top = snap(plan.ys[first] - m1_half), snap(plan.ys[last] + m1_half)
                node = (M1, xs[x], iy)
                nodes.append(node)
                pads[node] = [(M1, Box(snap(x - bar_half), bottom, snap(x + bar_half), top)),
                              (KEEPOUT, Box(snap(x - via_half), bottom, snap(x + via_half), top))]
        return Terminal(net, "pin", nodes, pads)

    def route(self, order):
        router = self.router
        by_net = {}
        for terminal in self.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
            for node in terminal.nodes:
                router.reserved.setdefault(node[1:], set()).add(terminal.net)
        trees = {net: [node for node in router.fixed_nodes if router.nodes[node] == net] for net in order}
        router.negotiate(order, by_net, trees)
        # straps run over every free contact node of their gap, for more contacts. A strap that ends
        # near a piece of its own net without meeting it leaves a gap or neck that no notch fill mends,
        # so the straps are then grown again one step at a time, each step kept only where it leaves none
        before = copy.deepcopy(router)
        self.grow_straps()
        if self.own_faults():
            self.router = router = before
            self.grow_straps(careful=True)
        self.fill_small_pieces()
        self.check_wide_spacing()

    def grow_straps(self, careful=False):
        for terminal in self.terminals:
            if terminal.kind != "diffusion":
                continue
            accept = None
            if careful:
                def accept(box, net=terminal.net):
                    return not self.own_faults(net, box)
            self.router.grow(terminal.net, terminal.chosen, rows=terminal.rows or {node[2] for node in terminal.nodes},
                             accept=accept)

    def own_faults(self, net=None, added=None):
        """Places where a net's Metal1, its notches closed, is narrower or closer to itself than the kit allows,
        with box added to the net's Metal1 when given."""
        nets = {}
        for owner, box in self.router.shapes[M1]:
            nets.setdefault(owner, []).append(box)
        if net is not None:
            nets = {net: nets.get(net, []) + [added]}
        found = []
        for boxes in nets.values():
            region = _close(_region(boxes), self.rules["M1_b"])
            found += [*region.width_check(round(self.rules["M1_a"] / DBU)).each(),
                      *region.space_check(round(self.rules["M1_b"] / DBU)).each()]
        return found

    def check_wide_spacing(self):
        """Fail the attempt where Metal1 runs along a wide line, such as a rail, closer than the kit allows.

        The router keeps only the plain Metal1 spacing, and the wider spacing for a long parallel run
        beside a line over M1_e_w wide is found here (wide_spacing_faults), so that the next net order
        is tried.
        """
        nets = {}
        for net, box in self.router.shapes[M1]:
            nets.setdefault(net, []).append(box)
        regions = {net: _close(_region(boxes), self.rules["M1_b"]) for net, boxes in nets.items()}
        metal = db.Region()
        for region in regions.values():
            metal += region
        for box, run in wide_spacing_faults(metal, self.rules):
            probe = db.Region(box.to_itype(DBU).enlarged(1, 1))
            net = next((net for net, region in sorted(regions.items())
                        if net not in POWER and not (region & probe).is_empty()), None)
            raise RouteError(f"{net or 'Metal1'} runs {run:.3f} um closer than {self.rules['M1_e']} um "
                             f"along a wide line near ({box.center().x:.3f}, {box.center().y:.3f}) um", net)

    def fill_small_pieces(self):
        """Lengthen pieces of metal under the kit's minimum area, such as a lone via landing."""
        router = self.router
        limits = {M1: (self.rules["M1_d"], self.rules["M1_b"], 2),
                  M2: (self.rules["Mn_d"], self.rules["Mn_b"], 1)}
        for layer, (limit, space, axis) in limits.items():
            for net in sorted({net for net, _ in router.shapes[layer]}):
                for _ in range(8):
                    small = _small_pieces(router, layer, net, limit, space)
                    if not small:
                        break
                    if not lengthen(router, net, layer, small, axis):
                        raise RouteError(f"{net}: a piece on {layer} is under the kit's minimum area "
                                         "and has no room to grow", net)


def lengthen(router, net, layer, pieces, axis):
    """Grow one node of a net's small piece by a step along axis (1 x, 2 y), or across; False where none fits."""
    for node, owner in sorted(router.nodes.items()):
        if owner != net or node[0] != layer:
            continue
        x, y = router.point(node)
        point = db.Point(round(x / DBU), round(y / DBU))
        if not any(piece.inside(point) for piece in pieces):
            continue
        for along in (axis, 3 - axis):
            for direction in (1, -1):
                nxt = list(node)
                nxt[along] += direction
                nxt = tuple(nxt)
                size = len(router.ys) if along == 2 else len(router.xs)
                if 0 <= nxt[along] < size and router.nodes.get(nxt) != net and \
                        router.legal(net, node, nxt, False):
                    router.commit(net, [node, nxt], set())
                    return True
    return False


def net_orders(cell, terminals, tries, seed):
    nets = {terminal.net for terminal in terminals} | {"VDD", "VSS"}
    count = {net: sum(terminal.net == net for terminal in terminals) for net in nets}
    signal = sorted(nets - {"VDD", "VSS"}, key=lambda net: (-count[net], net))
    orders = [["VSS", "VDD"] + signal,
              ["VSS", "VDD"] + sorted(signal, key=lambda net: (count[net], net)),
              signal + ["VSS", "VDD"]]
    shuffler = random.Random(seed)
    while len(orders) < tries:
        shuffled = list(signal)
        shuffler.shuffle(shuffled)
        orders.append(["VSS", "VDD"] + shuffled)
    return orders


def route_plan(plan, failures, kind=None, tries=12, seed=1):
    """The first net order that routes on this plan, or None; each failure is added to failures."""
    kind = kind or Wiring
    queue = net_orders(plan.cell, kind(plan).terminals, tries, seed)
    tried = set()
    while queue and len(tried) < tries:
        order = queue.pop(0)
        if tuple(order) in tried:
            continue
        tried.add(tuple(order))
        wiring = kind(plan)
        try:
            wiring.route(order)
        except RouteError as error:
            failures.append(f"{[column.gate for column in plan.columns]} {order}: {error}")
            # the net that failed goes first in the next try
            if error.net in order:
                queue.insert(0, [error.net] + [net for net in order if net != error.net])
            continue
        return wiring
    return None


def route(cell, template, tries=12, seed=1):
    failures = []
    for columns in placement.orderings(cell):
        try:
            plan = Plan(cell, columns, template)
        except LayoutError as error:
            failures.append(str(error))
            continue
        if wiring := route_plan(plan, failures, tries=tries, seed=seed):
            return wiring
    raise LayoutError(f"{cell.name}: no ordering routed; last reasons: {failures[-3:]}")


def wide_spacing_faults(metal, rules):
    """Every stretch where Metal1 runs beside a wide line closer than M1.e, as (DBox, run in um).

    M1.e asks M1_e beside a line over M1_e_w wide where the parallel run is over M1_e_cr. As in the
    kit's deck, the wide lines are the parts of the metal that an opening by M1_e_w keeps. The run is
    the whole stretch of a wide line's side along which one neighbour stays closer than M1_e, over
    the steps of either line. The kit's KLayout deck measures each pair of facing edges on its own,
    so it passes a neighbour whose side steps part of the way along.
    """
    space, run_limit = rules["M1_e"], rules["M1_e_cr"]
    metal = metal.merged()
    half = round(rules["M1_e_w"] / 2 / DBU)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / DBU), False, db.Metrics.Projection,
                                   None, None, None)
    owners = list(metal.each())
    lines = list(wide.each())
    stretches = {}
    for pair in pairs.each():
        side, line = pair.first, pair.second
        gcd = math.gcd(line.dx(), line.dy())
        axis = (line.dx() // gcd, line.dy() // gcd)
        if axis < (0, 0):
            axis = (-axis[0], -axis[1])
        # the neighbour's side of the line, and the stretch of both edges along the line's axis
        facing = 1 if (side.p1.x - line.p1.x) * axis[1] - (side.p1.y - line.p1.y) * axis[0] > 0 else -1
        along = [point.x * axis[0] + point.y * axis[1] for point in (side.p1, side.p2, line.p1, line.p2)]
        low = max(min(along[:2]), min(along[2:]))
        high = min(max(along[:2]), max(along[2:]))
        if high <= low:
            continue
        owner = next((index for index, polygon in enumerate(owners) if polygon.touches(side)), None)
        wide_line = next((index for index, polygon in enumerate(lines) if polygon.touches(line)), None)
        if owner is None or wide_line is None:
            raise LayoutError(f"M1.e: the edges at {pair.to_dtype(DBU)} lie on no Metal1 polygon")
        stretches.setdefault((owner, wide_line, axis, facing), []).append((low, high, pair.bbox()))
    faults = []
    for (_, _, axis, _), pieces in sorted(stretches.items()):
        scale = DBU / math.hypot(*axis)
        pieces.sort(key=lambda piece: piece[:2])
        merged = [list(pieces[0])]
        for low, high, box in pieces[1:]:
            if low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
                merged[-1][2] += box
            else:
                merged.append([low, high, box])
        for low, high, box in merged:
            run = (high - low) * scale
            if run > run_limit + 1e-9:
                faults.append((box.to_dtype(DBU), run))
    return faults


def _box(box):
    return db.DBox(box.left, box.bottom, box.right, box.top)


def _small_pieces(router, layer, net, limit, space):
    region = _close(_region([box for owner, box in router.shapes[layer] if owner == net]), space)
    return [polygon for polygon in region.each() if polygon.area() * DBU * DBU < limit - 1e-9]


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(_box(box).to_itype(DBU)))
    region.merge()
    return region


def _fill_spacing(region, space):
    """Fill every space of one net under the spacing rule.

    Gate contacts of one net on the two gates of a widened gap can face each other closer than the
    poly spacing. The router lets such pads come that close only where they line up (router.SQUARE),
    so every fill is a rectangle. Unlike _close, a space of exactly the rule is left open.
    """
    faults = region.space_check(round(space / DBU))
    return (region + faults.polygons()).merged()


def _close(region, space):
    """Fill notches narrower than the spacing rule inside one net."""
    half = int(round(space / 2 / DBU))
    return region.sized(half).sized(-half)


class Drawing:
    def __init__(self, wiring):
        self.wiring = wiring
        self.plan = plan = wiring.plan
        self.template = template = plan.template
        self.rules = template.rules
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(plan.cell.name)
        self.metal = {}
        self.labels = {}

    def layer(self, name):
        number, datatype = self.template.layer(name)
        return self.layout.layer(number, datatype)

    def insert(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def contacts_on(self, x, low, high, metal):
        """Contact centres along a column, each inside the net's Metal1 with its endcaps."""
        cont = self.rules["Cnt_a"]
        endcap = self.rules["M1_c1"]
        pitch = cont + self.rules["Cnt_b"]
        centres = []
        y = low
        while y <= high + 1e-6:
            probe = _region([Box.around(x, y, cont / 2, cont / 2 + endcap)])
            if (probe - metal).is_empty() and (not centres or y >= centres[-1] + pitch - 1e-6):
                centres.append(snap(y))
            y = snap(y + 0.005)
        return centres

    def draw(self):
        plan, rules, rows = self.plan, self.rules, self.plan.rows
        router = self.wiring.router
        width, height = plan.width, rows.height
        cont_half = rules["Cnt_a"] / 2

        # wiring per net
        nets = {}
        for layer in (*router.layers, POLY):
            for net, box in router.shapes[layer]:
                nets.setdefault((layer, net), []).append(box)
        for (layer, net), boxes in nets.items():
            region = _region(boxes)
            if layer == M1:
                region = _close(region, rules["M1_b"])
            elif layer == POLY:
                region = _fill_spacing(region, rules["Gat_b"])
            else:
                region = _close(region, rules["Mn_b"])
            self.metal[(layer, net)] = region
            self.insert(f"{layer}.drawing", region)

        # diffusion
        activ = db.Region()
        for kind in "np":
            for index, column in enumerate(plan.columns):
                slot = column.slot(kind)
                if slot:
                    low, high = plan.activ_span(kind, slot.finger.width)
                    left, right = plan.finger_span(kind, index)
                    activ.insert(db.DBox(left, low, right, high).to_itype(DBU))
            for index, gap in enumerate(plan.gap_height[kind]):
                if gap:
                    low, high = plan.activ_span(kind, gap)
                    activ.insert(db.DBox(plan.gap_x(index) - plan.reach, low,
                                         plan.gap_x(index) + plan.reach, high).to_itype(DBU))
        for box in self.tap_activ():
            activ.insert(box.to_itype(DBU))
        self.insert("Activ.drawing", activ.merged())
        self.draw_wells()

        # contacts
        contacts = db.Region()
        for x, y in self.tap_contacts():
            contacts.insert(db.DBox(x - cont_half, y - cont_half, x + cont_half, y + cont_half).to_itype(DBU))
        gaps = {plan.gap_x(index): index for index in range(len(plan.columns) + 1)}
        for terminal in self.wiring.terminals:
            x, y = router.point(terminal.chosen)
            if terminal.kind == "pin":
                continue
            if terminal.kind == "gate":
                contacts.insert(db.DBox(x - cont_half, y - cont_half, x + cont_half, y + cont_half).to_itype(DBU))
                continue
            kind = "n" if y < plan.band[0] else "p"
            index = gaps[x]
            low, high = plan.activ_span(kind, plan.gap_height[kind][index])
            metal = self.metal[(M1, terminal.net)]
            for centre in self.contacts_on(x, low + plan.reach, high - plan.reach, metal):
                contacts.insert(db.DBox(x - cont_half, centre - cont_half,
                                        x + cont_half, centre + cont_half).to_itype(DBU))
        self.insert("Cont.drawing", contacts)

        # vias
        via_half = rules["V1_a"] / 2
        vias = db.Region()
        for _, x, y in router.vias:
            vias.insert(db.DBox(x - via_half, y - via_half, x + via_half, y + via_half).to_itype(DBU))
        self.insert("Via1.drawing", vias)

        # rails, pins and labels
        self.labels["VSS"] = (M1, (snap(width / 2), 0.0))
        self.labels["VDD"] = (M1, (snap(width / 2), height))
        for terminal in self.wiring.terminals:
            if terminal.kind == "pin":
                self.labels[terminal.net] = (terminal.chosen[0], router.point(terminal.chosen))
        for net, (layer, (x, y)) in self.labels.items():
            region = self.metal.get((layer, net), db.Region())
            self.insert(f"{layer}.pin", region)
            self.top.shapes(self.layer(f"{layer}.text")).insert(db.DText(net, db.DTrans(x, y)))

        self.top.shapes(self.layer("prBoundary.boundary")).insert(db.DBox(0, 0, width, height))
        self.check_areas()
        return self.layout

    def tap_activ(self):
        width, height, tap = self.plan.width, self.plan.rows.height, self.plan.rows.tap_half
        return [db.DBox(0, -tap, width, tap), db.DBox(0, height - tap, width, height + tap)]

    def tap_contacts(self):
        rules, width, height = self.rules, self.plan.width, self.plan.rows.height
        pitch = self.template.row.tap_contact_pitch
        centres = []
        x = pitch / 2
        while x + rules["Cnt_a"] / 2 <= width - rules["Cnt_c"] + 1e-6:
            centres += [(x, 0.0), (x, height)]
            x += pitch
        return centres

    def draw_wells(self):
        rows, width = self.plan.rows, self.plan.width
        overhang = self.template.row.psd_overhang
        psd = db.Region()
        psd.insert(db.DBox(-overhang, -rows.tap_psd_half, width + overhang, rows.tap_psd_half).to_itype(DBU))
        psd.insert(db.DBox(-overhang, rows.psd_bottom, width + overhang, rows.psd_top).to_itype(DBU))
        self.insert("pSD.drawing", psd)
        well = self.template.row.nwell_overhang
        self.insert("NWell.drawing", db.Region(db.DBox(-well, rows.nwell_bottom, width + well,
                                                       rows.nwell_top).to_itype(DBU)))

    def check_areas(self):
        limits = {M1: self.rules["M1_d"], M2: self.rules["Mn_d"]}
        for (layer, net), region in self.metal.items():
            if layer not in limits:
                continue
            for polygon in region.each():
                area = polygon.area() * DBU * DBU
                if area < limits[layer] - 1e-9:
                    raise LayoutError(f"{self.plan.cell.name}: a piece of {net} on {layer} has "
                                      f"{area:.4f} um2, under the kit's {limits[layer]} um2")


def draw(cell, template):
    wiring = route(cell, template)
    drawing = Drawing(wiring)
    layout = drawing.draw()
    return layout, drawing
