"""Slices of a bit column: one diffusion row at the bit pitch, modules side by side."""

import copy
import dataclasses
import math
import multiprocessing
import os

import klayout.db as db

from fastcarrysizer import template as templatemod
from fastcarrysizer.layout import placement, rowcell
from fastcarrysizer.layout.router import M1, M2, M3, Box, RouteError, Router, Rules, Terminal
from fastcarrysizer.layout.rowcell import DBU, LayoutError, Rows, snap

# drawn layers of a module that are copied into the slice as they are; metal is joined per net
COPIED = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Via1.drawing")


def module_cells(cell, modules):
    """One cell for each module, its ports the nets that it shares with other modules or the pins."""
    names = {device.name.lower(): device for device in cell.devices}
    listed = [name.lower() for devices in modules.values() for name in devices]
    if missing := sorted(set(names) - set(listed)):
        raise LayoutError(f"{cell.name}: devices in no module: {', '.join(missing)}")
    if unknown := sorted(set(listed) - set(names)):
        raise LayoutError(f"{cell.name}: modules name devices it does not have: {', '.join(unknown)}")
    if len(listed) != len(set(listed)):
        raise LayoutError(f"{cell.name}: a device is in two modules")
    nets = {}
    for module, devices in modules.items():
        nets[module] = set()
        for name in devices:
            device = names[name.lower()]
            nets[module] |= {device.drain, device.gate, device.source}
    parts = []
    for module, devices in modules.items():
        shared = set(cell.ports)
        for other in modules:
            if other != module:
                shared |= nets[other]
        ports = tuple(sorted((nets[module] & shared) - set(placement.POWER))) + placement.POWER[::-1]
        parts.append(dataclasses.replace(cell, name=f"{cell.name}_{module}", ports=ports,
                                         devices=tuple(names[name.lower()] for name in devices)))
    return parts


def slice_rows(template, pitch):
    """Vertical numbers of a slice before its wells are placed."""
    rules = template.rules
    # poly ends keep half their spacing from the edge, a contact of the first row keeps Metal1
    # clear of the rail, and pmos Activ keeps the NWell enclosure from the VDD edge, where the
    # NWell stops in the cell alone
    reach = rules["Cnt_c"] + rules["Cnt_a"] / 2
    clear = template.slice.rail_width / 2 + rules["M1_b"] + rules["M1_c1"] + rules["Cnt_a"] / 2 - reach
    nmos_bottom = snap(max(rules["Gat_c"] + rules["Gat_b"] / 2, clear))
    pmos_top = snap(pitch - max(rules["NW_c"], rules["Gat_c"] + rules["Gat_b"] / 2, clear))
    return Rows(height=pitch, rail_half=template.slice.rail_width / 2, tap_half=0.0,
                nmos_bottom=nmos_bottom, nmos_top_limit=pmos_top, pmos_top=pmos_top,
                pmos_bottom_limit=nmos_bottom, psd_bottom=0.0, psd_top=pitch, tap_psd_half=0.0,
                nwell_bottom=0.0, nwell_top=pitch)


def wells(template, rows, nmos_top, pmos_bottom):
    """The rows with the NWell and pSD edges placed between the two diffusion rows."""
    rules, pitch = template.rules, rows.height
    low, high = nmos_top + rules["NW_d"], pmos_bottom - rules["NW_c"]
    if low > high + 1e-6:
        raise LayoutError(f"{pitch} um pitch: nmos to {nmos_top:.3f} um and pmos from "
                          f"{pmos_bottom:.3f} um leave no room for the NWell edge")
    nwell = snap((low + high) / 2)
    psd = snap(max(nwell, nmos_top + rules["pSD_j"]))
    if psd > pmos_bottom - rules["pSD_c"] + 1e-6:
        raise LayoutError(f"{pitch} um pitch: no room for the pSD edge")
    return dataclasses.replace(rows, nmos_top_limit=snap(nwell - rules["NW_d"]),
                               pmos_bottom_limit=snap(nwell + rules["NW_c"]),
                               nwell_bottom=nwell, psd_bottom=psd)


class ModuleFrame(rowcell.RowFrame):
    """A module on the slice's width grid, with the slice's rows and no taps."""

    def __init__(self, template, rows):
        self.template = template
        self.rows = rows

    def span(self, columns_width, reach):
        grid = self.template.slice.width_grid
        margin = self.template.row.edge_margin_activ
        width = snap(math.ceil((columns_width + 2 * reach + 2 * margin) / grid - 1e-9) * grid)
        return width, snap((width - columns_width) / 2)

    def extra_ys(self, plan):
        """A grid row through the middle of every finger, so that its contacts need no dogbone.

        A gap grown past its fingers for a contact would come closer to the gate beside it than
        the kit's poly to Activ spacing.
        """
        ys = set()
        for column in plan.columns:
            for kind in "np":
                if slot := column.slot(kind):
                    widths = [slot.finger.width]
                    if plan.spans is not None:
                        widths.append(max(plan.spans[slot.finger.device].least, plan.dogbone))
                    for width in widths:
                        low, high = plan.activ_span(kind, width)
                        ys.add(snap((low + high) / 2))
        return sorted(ys)

    def fit(self, nmos_top, pmos_bottom):
        rules = self.template.rules
        if nmos_top + rules["NW_d"] + rules["NW_c"] > pmos_bottom + 1e-6:
            raise LayoutError(f"{self.rows.height} um pitch: nmos to {nmos_top:.3f} um and pmos from "
                              f"{pmos_bottom:.3f} um leave no room for the NWell edge")
        return self.rows


# a slice's searches first stay this close to their ends, in um
WINDOW = 1.2


class ModuleWiring(rowcell.Wiring):
    """A module's own wiring. Its pins are Metal1 bars wide enough for a via from above."""

    def make_router(self):
        return Router(self.xs, self.plan.ys, rowcell._router_rules(self.plan.template), self.bounds,
                      window=WINDOW)

    @property
    def pin_half(self):
        return self.rules["V1_a"] / 2 + self.rules["V1_c"]


class ModuleDrawing(rowcell.Drawing):
    def tap_activ(self):
        return []

    def tap_contacts(self):
        return []

    def draw_wells(self):
        pass


class OpenPinWiring(ModuleWiring):
    """A module whose pins may also stand on a diffusion gap, anywhere between the outer Activ edges.

    The joining lands a via on a module pin from above, so the pin needs neither a site line nor the
    band between the rows. A module of wide fingers leaves too little band for its pins and gate
    contacts together.
    """

    def pin_places(self):
        gaps = {self.plan.gap_x(index) for index in range(len(self.plan.columns) + 1)}
        return sorted(set(self.tracks) | gaps), (self.plan.rows.nmos_bottom, self.plan.rows.pmos_top)


def route_module(plan):
    """Pins on site lines in the band first, as in a row cell, then on any gap and row.

    A band between the rows shorter than a pin cannot hold its bars, so such a module tries the
    open pins first.
    """
    failures = []
    low, high = plan.band
    kinds = (ModuleWiring, OpenPinWiring)
    if high - low < plan.template.row.pin_min_length - 1e-6:
        kinds = kinds[::-1]
    for kind in kinds:
        if wiring := rowcell.route_plan(plan, failures, kind):
            return wiring
    raise LayoutError(f"{plan.cell.name}: no net order routed; last reasons: {failures[-3:]}")


def _plan(part, template, rows, spans=None):
    return rowcell.Plan(part, placement.euler_columns(part), template, ModuleFrame(template, rows), spans)


def _routed(job):
    return route_module(_plan(*job))


def workers_here():
    """The processors that this process may run on, which taskset narrows."""
    return len(os.sched_getaffinity(0))


def extent(template, widths):
    """Left edge of each module and the slice's width, for modules of these widths side by side.

    The left end region holds the carry column, and both end regions hold a pair of taps.
    """
    rules, grid = template.rules, template.slice.width_grid
    x = snap(math.ceil((template.slice.carry_x + template.slice.carry_width / 2 + 1.5 * rules["Mn_b"])
                       / grid - 1e-9) * grid)
    offsets = []
    for width in widths:
        offsets.append(x)
        x = snap(x + width)
    right = rules["NW_e"] + tap_width(rules) + rules["Act_b"] + template.row.edge_margin_activ
    return offsets, snap(x + math.ceil(right / grid - 1e-9) * grid)


def check_columns(name, columns, width, rules):
    """Every carry and pin column keeps the Metal2/Metal3 spacing from both side edges of the slice.

    The template's own check holds the left edge alone, because the width comes from the modules.
    """
    spacing = rules["Mn_b"]
    if not all(spacing - 1e-6 <= x <= width - spacing + 1e-6 for x in columns):
        raise LayoutError(f"{name}: a pin column of the template lies outside {spacing} to "
                          f"{snap(width - spacing)} um, the {width} um slice less the Metal2/Metal3 spacing")


def tap_width(rules):
    return snap(rules["Cnt_a"] + 2 * rules["Cnt_c"])


def planned_width(cell, template, modules, pitch=None, spans=None):
    """The width that a slice of these modules will have, from the module plans alone, before any routing."""
    rows = slice_rows(template, template.slice.pitch if pitch is None else pitch)
    return extent(template, [_plan(part, template, rows, spans).width for part in module_cells(cell, modules)])[1]


class Slice:
    """A slice: modules side by side between two tap ends, joined on Metal2 and Metal3.

    A mirrored slice is drawn upside down and flipped about x at the end, with CI and CO swapped in the
    joining, so that CI still enters at the bottom edge. The column end has only CO on the carry column
    and its CI on Metal3. routed takes the module wirings of another slice of the same cell and pitch.
    With spans, the slice is a skeleton drawn at the widest of every span, and stretched() gives the
    slice at any widths inside them.
    """

    def __init__(self, cell, template, modules, pitch=None, workers=None, mirror=False, end=False,
                 width=None, routed=None, spans=None):
        self.cell = cell
        self.template = template
        self.rules = template.rules
        self.pitch = template.slice.pitch if pitch is None else pitch
        self.mirror = mirror
        self.end = end
        rows = slice_rows(template, self.pitch)
        parts = module_cells(cell, modules)

        # the width comes from the module plans, so that a pin column it cannot hold fails before any routing
        if routed is None:
            widths = [_plan(part, template, rows, spans).width for part in parts]
        else:
            widths = [wiring.plan.width for wiring in routed]
        self.offsets, self.width = extent(template, widths)
        if width is not None:
            if width < self.width - 1e-6 or not templatemod.on_grid(width, template.slice.width_grid):
                raise LayoutError(f"{cell.name}: a width of {width} um is under its own {self.width} um "
                                  f"or off the {template.slice.width_grid} um grid")
            self.width = snap(width)
        check_columns(cell.name, [template.slice.carry_x, *self.pin_columns().values()], self.width, self.rules)
        self.tap_width = tap_width(self.rules)
        # the ntap keeps the NWell enclosure from the side edges too, where the NWell stops
        self.tap_margin = self.rules["NW_e"]

        # modules are routed apart, each in its own process
        if routed is None:
            jobs = [(part, template, rows, spans) for part in parts]
            count = min(len(jobs), workers or workers_here())
            if count > 1:
                with multiprocessing.get_context("fork").Pool(count) as pool:
                    routed = pool.map(_routed, jobs)
            else:
                routed = [_routed(job) for job in jobs]
        self.modules = routed

        nmos_top = max(wiring.plan.nmos_top for wiring in self.modules)
        pmos_bottom = min(wiring.plan.pmos_bottom for wiring in self.modules)
        self.rows = wells(template, rows, nmos_top, pmos_bottom)
        self.route()

    def stretched(self, cell):
        """This skeleton with every finger at its width in cell; no wire, gap or row moves."""
        widths = {device.name: device.width for device in cell.devices}
        if set(widths) != {device.name for device in self.cell.devices}:
            raise LayoutError(f"{cell.name}: its devices are not those of the skeleton of {self.cell.name}")
        result = copy.copy(self)
        result.cell = cell
        result.modules = []
        for wiring in self.modules:
            stretched = copy.copy(wiring)
            stretched.plan = wiring.plan.stretched(widths)
            result.modules.append(stretched)
        return result

    def pin_columns(self):
        """x of each Metal3 pin of the cell."""
        template = self.template.slice
        columns = {net: x for net, x in template.pin_x.items() if net in self.cell.ports}
        if self.end:
            columns[template.end_pin] = template.end_x
        return columns

    # taps and carry
    def tap_boxes(self):
        rules, rows = self.rules, self.rows
        margin = self.tap_margin
        result = []
        for left in (margin, self.width - margin - self.tap_width):
            right = snap(left + self.tap_width)
            # the ptap keeps half the pSD spacing from the VSS edge, the ntap the NWell enclosure
            ptap = Box(snap(left), snap(rules["pSD_b"] / 2 + rules["pSD_c1"]), right,
                       snap(rows.nwell_bottom - rules["NW_d"]))
            ntap = Box(snap(left), snap(rows.nwell_bottom + rules["NW_e"]), right,
                       snap(rows.height - rules["NW_e"]))
            for box in (ptap, ntap):
                if box.top - box.bottom < rules["Cnt_a"] + 2 * rules["Cnt_c"] - 1e-6:
                    raise LayoutError(f"{self.cell.name}: no room for a tap at the {rows.height} um pitch")
            result += [("VSS", ptap), ("VDD", ntap)]
        return result

    def carry_boxes(self):
        """The carry pins as drawn before a mirrored slice is flipped."""
        carry, height = self.template.slice, self.rows.height
        half = carry.carry_width / 2
        x = carry.carry_x
        low, high = ("CO", "CI") if self.mirror else ("CI", "CO")
        boxes = {low: Box(snap(x - half), 0.0, snap(x + half), carry.carry_length),
                 high: Box(snap(x - half), snap(height - carry.carry_length), snap(x + half), height)}
        nets = set(self.cell.ports) - set(self.pin_columns())
        return {net: box for net, box in boxes.items() if net in nets}

    # joining the modules
    def route(self):
        rules, template = self.rules, self.template
        height, width = self.rows.height, self.width
        half = rules["Vn_a"] / 2
        pad = (half + rules["Vn_c"], half + rules["Vn_c1"])
        router_rules = Rules(width={M2: rules["Mn_a"], M3: rules["Mn_a"]},
                             space={M2: rules["Mn_b"], M3: rules["Mn_b"]},
                             via_size=rules["Vn_a"], via_space=rules["Vn_b"], via_pad={M2: pad, M3: pad})
        inset = rules["Mn_b"] / 2
        bounds = {M2: Box(inset, inset, width - inset, height - inset),
                  M3: Box(inset, inset, width - inset, height - inset)}
        step = template.slice.width_grid / 2
        xs = {snap(step * number) for number in range(1, round(width / step))}
        xs |= {template.slice.carry_x, *self.pin_columns().values()}
        bars, bar_modules = [], []
        for wiring, offset in zip(self.modules, self.offsets):
            for terminal in wiring.terminals:
                if terminal.kind == "pin":
                    bar = next(box for layer, box in terminal.pads[terminal.chosen] if layer == M1)
                    bars.append((terminal.net, Box(snap(bar.left + offset), bar.bottom,
                                                   snap(bar.right + offset), bar.top)))
                    bar_modules.append(wiring)
                    xs.add(snap((bar.left + bar.right) / 2 + offset))
        # rows on the Metal3 pitch as well as the modules' rows, so that horizontal Metal3 can
        # run on every track rather than on every third row of the module grid
        pitch = rules["Mn_a"] + rules["Mn_b"]
        low = inset + rules["Mn_a"] / 2
        tracks = {snap(low + number * pitch) for number in range(int((height - 2 * low) / pitch + 1e-6) + 1)}
        reach = rules["V1_a"] / 2 + rules["V1_c1"]
        ys = set(self.modules[0].plan.ys) | tracks
        # a bar of another module whose rows the join lacks gets its own rows, so that a via can land on it
        for (net, bar), wiring in zip(bars, bar_modules):
            if not any(bar.bottom + reach - 1e-6 <= y <= bar.top - reach + 1e-6 for y in ys):
                ys |= {y for y in wiring.plan.ys if bar.bottom + reach - 1e-6 <= y <= bar.top - reach + 1e-6}
        ys = sorted(ys)
        attempts = []

        def join(order):
            router = Router(sorted(xs), ys, router_rules, bounds, layers=(M2, M3), window=WINDOW)
            router.solid_joins = True
            for wiring, offset in zip(self.modules, self.offsets):
                for net, box in wiring.router.shapes[M2]:
                    router.add(net, M2, Box(snap(box.left + offset), box.bottom, snap(box.right + offset), box.top),
                               fixed=True)
            for net, box in self.carry_boxes().items():
                router.add_fixed(net, M2, box)

            index = {x: number for number, x in enumerate(router.xs)}
            # the landing on a module pin holds the kit's least Metal2 area by itself where it can,
            # because the module's own Metal2 may leave no room to lengthen it later
            via1 = (rules["V1_a"] / 2 + rules["Mn_c"], rules["V1_a"] / 2 + rules["Vn_c1"])
            length = snap(rules["Mn_d"] / rules["Mn_a"] + 0.005)

            # a landing keeps clear of the other nets' pins too, where their own landings go
            others = [(net, Box(snap((bar.left + bar.right) / 2 - via1[0]), bar.bottom,
                                snap((bar.left + bar.right) / 2 + via1[0]), bar.top)) for net, bar in bars]

            def landing(net, x, y):
                pad = Box.around(x, y, *via1)
                half = rules["Mn_a"] / 2
                for shift in (0.0, 0.5, -0.5):
                    low = snap(y - length / 2 + shift * (length - 2 * via1[1]))
                    for box in (Box(snap(x - half), low, snap(x + half), snap(low + length)),
                                Box(snap(x - length / 2 + shift * length), snap(y - half),
                                    snap(x + length / 2 + shift * length), snap(y + half))):
                        near = any(owner != net and box.distance(keep) < rules["Mn_b"] - 1e-6
                                   for owner, keep in others)
                        if not near and router.clashes(net, M2, box) is not None:
                            return [(M2, pad), (M2, box)]
                return [(M2, pad)]

            terminals = {}
            for net, bar in bars:
                x = snap((bar.left + bar.right) / 2)
                nodes, pads = [], {}
                for iy, y in enumerate(ys):
                    if bar.bottom + reach - 1e-6 <= y <= bar.top - reach + 1e-6:
                        node = (M2, index[x], iy)
                        nodes.append(node)
                        pads[node] = landing(net, x, y)
                terminals.setdefault(net, []).append(Terminal(net, "bar", nodes, pads))
            for net, x in self.pin_columns().items():
                half_width, half_height = rules["Mn_a"] / 2, template.slice.pin_min_height / 2
                clearance = template.slice.edge_clearance
                nodes, pads = [], {}
                for iy, y in enumerate(ys):
                    if clearance + half_height - 1e-6 <= y <= height - clearance - half_height + 1e-6:
                        node = (M3, index[x], iy)
                        nodes.append(node)
                        pads[node] = [(M3, Box(snap(x - half_width), snap(y - half_height),
                                               snap(x + half_width), snap(y + half_height)))]
                terminals.setdefault(net, []).append(Terminal(net, "pin", nodes, pads))

            nets = order or sorted(terminals, key=lambda net: (-len(terminals[net]), net))
            attempts.append(tuple(nets))
            trees = {net: [node for node in router.fixed_nodes if router.nodes[node] == net] for net in nets}
            for net in nets:
                for node in terminals[net][0].nodes:
                    router.reserved.setdefault(node[1:], set()).add(net)
            router.negotiate(nets, terminals, trees, passes=24)
            return router, [terminal for net in nets for terminal in terminals[net]]

        # a failed net goes first in the next try; an order tried before would fail the same way
        order, failures, joined = None, [], False
        for _ in range(4):
            try:
                router, self.terminals = join(order)
                fill(router, {M2: (rules["Mn_d"], rules["Mn_b"], 1), M3: (rules["Mn_d"], rules["Mn_b"], 2)})
                joined = True
                break
            except RouteError as error:
                failures.append(str(error))
                nets = order or sorted({net for net, _ in bars} | set(self.pin_columns()) | set(self.carry_boxes()))
                order = [error.net] + [net for net in nets if net != error.net]
                if tuple(order) in attempts:
                    break
        if not joined:
            raise LayoutError(f"{self.cell.name}: the modules could not be joined at {height} um; "
                              f"last reasons: {failures[-2:]}")
        self.router = router
        self.bars = bars

    # drawing
    def draw(self):
        rules, rows, template = self.rules, self.rows, self.template
        width, height = self.width, rows.height
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.cell.name)

        def layer(name):
            return layout.layer(*template.layer(name))

        metal = {}

        def collect(layer_name, net, region):
            metal.setdefault((layer_name, net), db.Region()).insert(region)

        # modules
        for wiring, offset in zip(self.modules, self.offsets):
            drawing = ModuleDrawing(wiring)
            module = drawing.draw()
            shift = db.Trans(round(offset / DBU), 0)
            source = module.top_cell()
            for name in COPIED:
                index = module.find_layer(*template.layer(name))
                if index is not None:
                    top.shapes(layer(name)).insert(db.Region(source.begin_shapes_rec(index)).transformed(shift))
            for (name, net), region in drawing.metal.items():
                if name != rowcell.POLY:
                    collect(name, net, region.transformed(shift))

        # rails and taps
        rail = rows.rail_half
        collect(M1, "VSS", db.Region(db.DBox(0, -rail, width, rail).to_itype(DBU)))
        collect(M1, "VDD", db.Region(db.DBox(0, height - rail, width, height + rail).to_itype(DBU)))
        activ, contacts = db.Region(), db.Region()
        cont, pitch = rules["Cnt_a"], rules["Cnt_a"] + rules["Cnt_b"]
        half_m1 = rules["M1_a"] / 2
        for net, box in self.tap_boxes():
            activ.insert(rowcell._box(box).to_itype(DBU))
            x = snap((box.left + box.right) / 2)
            count = int((box.top - box.bottom - 2 * rules["Cnt_c"] - cont) / pitch + 1e-6) + 1
            first = snap((box.top + box.bottom) / 2 - (count - 1) * pitch / 2)
            for number in range(count):
                y = snap(first + number * pitch)
                contacts.insert(db.DBox(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2).to_itype(DBU))
            low = snap(first - cont / 2 - rules["M1_c1"])
            high = snap(first + (count - 1) * pitch + cont / 2 + rules["M1_c1"])
            strap = db.DBox(x - half_m1, -rail, x + half_m1, high) if net == "VSS" else \
                db.DBox(x - half_m1, low, x + half_m1, height + rail)
            collect(M1, net, db.Region(strap.to_itype(DBU)))
        top.shapes(layer("Activ.drawing")).insert(activ)
        top.shapes(layer("Cont.drawing")).insert(contacts)

        # wells: NWell up to the VDD edge, pSD over the pmos row and around each ptap
        top.shapes(layer("NWell.drawing")).insert(db.DBox(0, rows.nwell_bottom, width, height).to_itype(DBU))
        psd = db.Region()
        overhang = template.row.psd_overhang
        psd.insert(db.DBox(self.offsets[0] - overhang, rows.psd_bottom,
                           self.offsets[-1] + self.modules[-1].plan.width + overhang, height).to_itype(DBU))
        for net, box in self.tap_boxes():
            if net == "VSS":
                grown = rules["pSD_c1"]
                psd.insert(db.DBox(box.left - grown, box.bottom - grown, box.right + grown,
                                   box.top + grown).to_itype(DBU))
        top.shapes(layer("pSD.drawing")).insert(psd.merged())

        # joining wires, their vias and the vias onto the module pins
        router = self.router
        for name in (M2, M3):
            for net, box in router.shapes[name]:
                collect(name, net, db.Region(rowcell._box(box).to_itype(DBU)))
        via2, via1 = db.Region(), db.Region()
        for _, x, y in router.vias:
            half = rules["Vn_a"] / 2
            via2.insert(db.DBox(x - half, y - half, x + half, y + half).to_itype(DBU))
        for terminal in self.terminals:
            if terminal.kind == "bar":
                x, y = router.point(terminal.chosen)
                half = rules["V1_a"] / 2
                via1.insert(db.DBox(x - half, y - half, x + half, y + half).to_itype(DBU))
        top.shapes(layer("Via1.drawing")).insert(via1)
        top.shapes(layer("Via2.drawing")).insert(via2)

        # metal per net, with notches inside a net filled
        merged = {}
        for (name, net), region in metal.items():
            space = rules["M1_b"] if name == M1 else rules["Mn_b"]
            merged[(name, net)] = rowcell._close(region.merged(), space)
            top.shapes(layer(f"{name}.drawing")).insert(merged[(name, net)])

        # pins
        labels = {"VSS": (M1, (snap(width / 2), 0.0)), "VDD": (M1, (snap(width / 2), height))}
        for terminal in self.terminals:
            if terminal.kind == "pin":
                labels[terminal.net] = (M3, router.point(terminal.chosen))
        for net, box in self.carry_boxes().items():
            labels[net] = (M2, (snap((box.left + box.right) / 2), snap((box.bottom + box.top) / 2)))
        for net, (name, (x, y)) in labels.items():
            top.shapes(layer(f"{name}.pin")).insert(merged.get((name, net), db.Region()))
            top.shapes(layer(f"{name}.text")).insert(db.DText(net, db.DTrans(x, y)))
        top.shapes(layer("prBoundary.boundary")).insert(db.DBox(0, 0, width, height))

        # the joined metal is checked for width and spacing here, so that a neck where two pieces
        # of one net meet fails the drawing rather than the sign-off
        for name, (width, space) in {M1: (rules["M1_a"], rules["M1_b"]), M2: (rules["Mn_a"], rules["Mn_b"]),
                                     M3: (rules["Mn_a"], rules["Mn_b"])}.items():
            if faults := metal_faults(db.Region(top.shapes(layer(f"{name}.drawing"))), width, space):
                x, y = faults[0]
                raise LayoutError(f"{self.cell.name}: {name} under its width or spacing near ({x:.3f}, {y:.3f}) um")

        limits = {M1: rules["M1_d"], M2: rules["Mn_d"], M3: rules["Mn_d"]}
        for (name, net), region in merged.items():
            for polygon in region.each():
                if polygon.area() * DBU * DBU < limits[name] - 1e-9:
                    raise LayoutError(f"{self.cell.name}: a piece of {net} on {name} is under the kit's "
                                      f"minimum area")

        if self.mirror:
            top.transform(db.Trans(db.Trans.M0, db.Vector(0, round(height / DBU))))
        return layout


def metal_faults(region, width, space):
    """Centres in um of every place where merged metal is narrower or closer than the kit allows."""
    merged = region.merged()
    found = [*merged.width_check(round(width / DBU)).each(), *merged.space_check(round(space / DBU)).each()]
    return [(edge.bbox().center().x * DBU, edge.bbox().center().y * DBU) for edge in found]


def fill(router, limits):
    """Lengthen routed pieces under the kit's minimum area along their layer's direction."""
    for layer, (limit, space, axis) in limits.items():
        for net in sorted({net for net, _ in router.shapes[layer]}):
            for _ in range(8):
                small = rowcell._small_pieces(router, layer, net, limit, space)
                if not small:
                    break
                if not rowcell.lengthen(router, net, layer, small, axis) and not _patch(router, net, layer, small, limit):
                    raise RouteError(f"{net}: a piece on {layer} is under the kit's minimum area "
                                     "and has no room to grow", net)


def _patch(router, net, layer, pieces, limit):
    """Cover a small piece with a bar of the least area, where one fits beside no other net."""
    width = router.rules.width[layer]
    length = snap(math.ceil(limit / width / 0.005 - 1e-9) * 0.005)
    for piece in pieces:
        box = piece.bbox()
        x, y = snap(box.center().x * DBU), snap(box.center().y * DBU)
        for along_y in (True, False):
            for shift in (0.0, 0.5, -0.5, 1.0, -1.0):
                offset = shift * (length - width)
                if along_y:
                    candidate = Box(snap(x - width / 2), snap(y - length / 2 + offset),
                                    snap(x + width / 2), snap(y + length / 2 + offset))
                else:
                    candidate = Box(snap(x - length / 2 + offset), snap(y - width / 2),
                                    snap(x + length / 2 + offset), snap(y + width / 2))
                if router.fits(net, layer, candidate):
                    router.add(net, layer, candidate)
                    return True
    return False


def draw(cell, template, modules, pitch=None, workers=None, **options):
    built = Slice(cell, template, modules, pitch, workers, **options)
    return built.draw(), built
