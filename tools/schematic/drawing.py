# Placement, routing and .sch output

import heapq
import math
import re
import textwrap
from dataclasses import dataclass, field

from sheet import PORT_SYMBOLS
from symbols import CHAR_WIDTH, DrawingError, Text, load, text_box, transform

GRID = 10
STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))
BEND_COST = 4
CROSS_COST = 3
NEIGHBOUR_COST = 3
TEXT_COST = 3
NOTE_COST = 8
LABEL_SIZE = 0.33
TAG_SIZE = 0.27
NOTE_SIZE = 0.15
SEARCH_MARGIN = 25
SEARCH_LIMIT = 400000


def axis(step):
    return 0 if step[1] == 0 else 1


def snap(value):
    return int(round(value / GRID))


@dataclass
class Terminal:
    net: str
    point: tuple
    exit: tuple
    owner: str


@dataclass
class Label:
    net: str
    point: tuple
    direction: tuple


@dataclass
class Board:
    """Grid state: what each point and edge of the sheet carries."""
    blocked: set = field(default_factory=set)
    soft: dict = field(default_factory=dict)
    node: dict = field(default_factory=dict)
    passing: dict = field(default_factory=dict)
    edge: dict = field(default_factory=dict)
    pin_exit: dict = field(default_factory=dict)
    reserved: set = field(default_factory=set)

    def edge_owner(self, point, step):
        if step[0] < 0 or step[1] < 0:
            point = (point[0] + step[0], point[1] + step[1])
            step = (-step[0], -step[1])
        return self.edge.get((point, axis(step)))

    def set_edge(self, point, step, net):
        if step[0] < 0 or step[1] < 0:
            point = (point[0] + step[0], point[1] + step[1])
            step = (-step[0], -step[1])
        self.edge[(point, axis(step))] = net

    def others_passing(self, point, net):
        return any(owner != net for owner in self.passing.get(point, {}).values())

    def add_soft(self, box, cost):
        left, top, right, bottom = box
        margin = 3
        for x in range(math.ceil((left - margin) / GRID), math.floor((right + margin) / GRID) + 1):
            for y in range(math.ceil((top - margin) / GRID), math.floor((bottom + margin) / GRID) + 1):
                self.soft[(x, y)] = max(self.soft.get((x, y), 0), cost)


def label_length(net):
    """Grid points covered by a lab_pin text, beyond the pin itself."""
    return math.ceil((7.5 + len(net) * CHAR_WIDTH * LABEL_SIZE) / GRID)


class Drawing:
    def __init__(self, sheet, warn=print):
        self.sheet = sheet
        self.warn = warn
        self.board = Board()
        self.terminals = {}
        self.labels = []
        self.tags = []
        self.labelled_devices = set()
        self.instances = []
        self.notes = []

    # Place devices and ports

    def place_symbol(self, name, symbol, x, y, rot, flip, pins, texts):
        if x % GRID or y % GRID:
            raise DrawingError(f"{name} is placed at ({x}, {y}), off the {GRID}-unit grid")
        shape = load(symbol)
        corners = [transform(cx, cy, rot, flip) for cx in shape.body[0::2] for cy in shape.body[1::2]]
        left = x + min(c[0] for c in corners)
        right = x + max(c[0] for c in corners)
        top = y + min(c[1] for c in corners)
        bottom = y + max(c[1] for c in corners)
        pin_points = {}
        for pin in shape.pins:
            px, py = transform(pin.x, pin.y, rot, flip)
            px, py = px + x, py + y
            if abs(px - round(px / GRID) * GRID) > 0.01 or abs(py - round(py / GRID) * GRID) > 0.01:
                raise DrawingError(f"pin {name}.{pin.name} lies off the {GRID}-unit grid at ({px}, {py})")
            point = (snap(px), snap(py))
            pin_points[point] = pin.name
            net = pins[pin.name]
            if point in self.board.blocked:
                raise DrawingError(f"pin {name}.{pin.name} lies on another symbol")
            owner = self.board.node.get(point)
            if owner is not None and owner != net:
                raise DrawingError(f"pin {name}.{pin.name} ({net}) touches a pin of net {owner}")
            self.board.node[point] = net
            self.board.pin_exit[point] = transform(*pin.exit, rot, flip)
            self.terminals.setdefault(net, []).append(
                Terminal(net, point, transform(*pin.exit, rot, flip), f"{name}.{pin.name}"))
        for gx in range(math.ceil(left / GRID - 0.01), math.floor(right / GRID + 0.01) + 1):
            for gy in range(math.ceil(top / GRID - 0.01), math.floor(bottom / GRID + 0.01) + 1):
                if (gx, gy) in pin_points:
                    continue
                if (gx, gy) in self.board.node:
                    raise DrawingError(f"{name} covers a pin of net {self.board.node[(gx, gy)]}")
                self.board.blocked.add((gx, gy))
        boxes = [(left, top, right, bottom)]
        for text in shape.texts:
            label = texts(text.text)
            if not label:
                continue
            box = text_box(text, label, rot, flip)
            box = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
            self.board.add_soft(box, TEXT_COST)
            boxes.append(box)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def place_devices(self):
        self.extent = None
        for device in self.sheet.devices:
            values = {"name": device.name, **parameters(device.params)}
            box = self.place_symbol(device.name, device.symbol, device.x, device.y, device.rot,
                                    device.flip, device.pins, lambda text: substitute(text, values))
            if device.labelled:
                self.labelled_devices.add(device.name)
            self.instances.append((device.symbol, device.x, device.y, device.rot, device.flip,
                                   f"name={device.name} {device.params}".strip()))
            self.grow(box)
            if device.note:
                if device.note_at is None:
                    at = (math.ceil(box[2] / GRID) * GRID + GRID, math.floor(box[1] / GRID) * GRID)
                    if device.flip != (device.rot == 2):
                        width = note_width(device.note, self.sheet.note_width, NOTE_SIZE)
                        at = (math.floor((box[0] - width) / GRID) * GRID - GRID, at[1])
                else:
                    at = (device.x + device.note_at[0], device.y + device.note_at[1])
                self.add_note(device.note, at, NOTE_SIZE, self.sheet.note_width)
        for note in self.sheet.notes:
            self.add_note(note.text, (note.x, note.y), note.size, note.width)

    def add_note(self, text, at, size, width):
        wrapped = wrap(text, width)
        self.notes.append((wrapped, at[0], at[1], size))
        box = text_box(Text(wrapped, at[0], at[1], 0, 0, size, 0), wrapped)
        self.board.add_soft(box, NOTE_COST)
        self.grow(box)

    def grow(self, box):
        if self.extent is None:
            self.extent = box
        else:
            self.extent = (min(self.extent[0], box[0]), min(self.extent[1], box[1]),
                           max(self.extent[2], box[2]), max(self.extent[3], box[3]))

    def place_ports(self):
        left, top, right, _ = self.extent
        taken = set()
        inout_y = top - 60
        for index, port in enumerate(self.sheet.ports):
            if port.at is not None:
                x, y = port.at
                rot, flip = port.rot, port.flip
            else:
                rot, flip = 0, 0
                pins = [t.point for t in self.terminals.get(port.net, [])]
                if port.kind == "inout":
                    x, y = math.floor(left / GRID) * GRID - 60, math.floor(inout_y / GRID) * GRID
                    inout_y -= 40
                else:
                    if port.kind == "in":
                        x = math.floor(left / GRID) * GRID - 100
                    else:
                        x = math.ceil(right / GRID) * GRID + 100
                    y = round(sum(p[1] for p in pins) / len(pins)) * GRID if pins else top
                    while (x, y) in taken:
                        y += 40
                taken.add((x, y))
            self.instances.append((PORT_SYMBOLS[port.kind], x, y, rot, flip, f"name=p{index + 1} lab={port.net}"))
            self.place_symbol(f"port {port.net}", PORT_SYMBOLS[port.kind], x, y, rot, flip,
                              {"p": port.net}, lambda text: text.replace("@lab", port.net))

    # Place labels

    def label_run(self, point, direction, net):
        return [(point[0] + direction[0] * step, point[1] + direction[1] * step)
                for step in range(1, label_length(net) + 1)]

    def run_is_free(self, run):
        """Whether a label text may cover these points, with no wire running right beside it."""
        board = self.board
        if len(run) > 1:
            side = (run[1][1] - run[0][1], run[1][0] - run[0][0])
        else:
            side = (0, 0)
        beside = [(p[0] + sign * side[0], p[1] + sign * side[1]) for p in run for sign in (1, -1)]
        return (all(p not in board.blocked and p not in board.node and p not in board.passing
                    and p not in board.reserved and board.soft.get(p, 0) < TEXT_COST for p in run)
                and not any(p in board.node or p in board.passing for p in beside))

    def add_label(self, net, point, direction):
        self.labels.append(Label(net, point, direction))
        self.board.node[point] = net
        side = (direction[1], direction[0])
        for p in self.label_run(point, direction, net):
            self.board.reserved.add(p)
            for beside in ((p[0] + side[0], p[1] + side[1]), (p[0] - side[0], p[1] - side[1])):
                self.board.soft[beside] = max(self.board.soft.get(beside, 0), NOTE_COST)

    # Route wires

    def allowed(self, net, point, step, arrival, targets):
        """Whether a wire of net may step from point; returns the next point or None."""
        board = self.board
        if board.edge_owner(point, step) is not None:
            return None
        following = (point[0] + step[0], point[1] + step[1])
        if following in board.blocked or following in board.reserved:
            return None
        owner = board.node.get(following)
        if owner is not None and owner != net:
            return None
        if following in board.pin_exit and following not in targets:
            return None
        if arrival is not None and step != arrival and board.others_passing(point, net):
            return None
        if following in board.passing and board.passing[following].get(axis(step), net) != net:
            return None
        return following

    def search(self, net, starts, targets, window, goal=None):
        """A* from the start states to any target point; returns the path of points or None."""
        board = self.board
        if targets:
            xs = [p[0] for p in targets]
            ys = [p[1] for p in targets]
            box = (min(xs), min(ys), max(xs), max(ys))
        else:
            box = None

        def estimate(point):
            if box is None:
                return 0
            return max(box[0] - point[0], 0, point[0] - box[2]) + max(box[1] - point[1], 0, point[1] - box[3])

        queue, best, parent = [], {}, {}
        for point, first_step in starts:
            state = (point, None)
            best[state] = 0
            parent[state] = None
            heapq.heappush(queue, (estimate(point), 0, point, None, first_step))
        expanded = 0
        while queue:
            _, cost, point, arrival, forced = heapq.heappop(queue)
            state = (point, arrival)
            if cost > best.get(state, math.inf):
                continue
            if arrival is not None:
                if point in targets and self.can_join(net, point, arrival):
                    return self.trace(parent, state)
                if goal is not None:
                    found = goal(point, arrival)
                    if found:
                        return self.trace(parent, state), found
            expanded += 1
            if expanded > SEARCH_LIMIT:
                return None
            for step in STEPS if forced is None else (forced,):
                if arrival is not None and step == (-arrival[0], -arrival[1]):
                    continue
                following = self.allowed(net, point, step, arrival, targets)
                if following is None:
                    continue
                if not (window[0] <= following[0] <= window[2] and window[1] <= following[1] <= window[3]):
                    continue
                if following in board.node and following not in targets:
                    continue
                added = 1 + board.soft.get(following, 0)
                if arrival is not None and step != arrival:
                    added += BEND_COST
                crossing = board.passing.get(following, {})
                if any(owner != net for owner in crossing.values()):
                    added += CROSS_COST
                for side in ((step[1], step[0]), (-step[1], -step[0])):
                    beside = (point[0] + side[0], point[1] + side[1])
                    if board.edge_owner(beside, step) not in (None, net):
                        added += NEIGHBOUR_COST
                new_state = (following, step)
                new_cost = cost + added
                if new_cost < best.get(new_state, math.inf):
                    best[new_state] = new_cost
                    parent[new_state] = state
                    heapq.heappush(queue, (new_cost + estimate(following), new_cost, following, step, None))
        return None

    def can_join(self, net, point, arrival):
        board = self.board
        if board.others_passing(point, net):
            return False
        exit_step = board.pin_exit.get(point)
        if exit_step is not None:
            return arrival == (-exit_step[0], -exit_step[1])
        return True

    @staticmethod
    def trace(parent, state):
        path = []
        while state is not None:
            path.append(state[0])
            state = parent[state]
        return path[::-1]

    def commit(self, net, path):
        board = self.board
        for index in range(len(path) - 1):
            a, b = path[index], path[index + 1]
            step = (b[0] - a[0], b[1] - a[1])
            board.set_edge(a, step, net)
        for index, point in enumerate(path):
            if index == 0 or index == len(path) - 1:
                board.node[point] = net
                continue
            before = (point[0] - path[index - 1][0], point[1] - path[index - 1][1])
            after = (path[index + 1][0] - point[0], path[index + 1][1] - point[1])
            if before == after:
                board.passing.setdefault(point, {})[axis(before)] = net
            else:
                board.node[point] = net

    def window(self, points, margin=SEARCH_MARGIN):
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        return (min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin)

    def route_net(self, net, reach):
        """Wire the pins of a net into groups no farther apart than reach; label each group if several."""
        terminals = self.terminals.get(net, [])
        groups = []
        if net not in self.sheet.supplies:
            for terminal in terminals:
                if terminal.owner.split(".")[0] in self.labelled_devices:
                    groups.append(({terminal.point}, [terminal]))
            terminals = [t for t in terminals if not any(t is m for _, members in groups for m in members)]
        pending = sorted(terminals, key=lambda t: (t.point[0], t.point[1]))
        while pending:
            first = pending.pop(0)
            tree = {first.point}
            members = [first]
            while pending:
                distance, chosen = min(
                    (min(abs(t.point[0] - p[0]) + abs(t.point[1] - p[1]) for p in tree), index)
                    for index, t in enumerate(pending))
                terminal = pending[chosen]
                if distance > reach:
                    break
                if terminal.point not in tree:
                    path = self.search(net, [(terminal.point, terminal.exit)], tree,
                                       self.window(list(tree) + [terminal.point]))
                    if path is None:
                        self.warn(f"  {net}: no wire found for {terminal.owner}, labelled instead")
                        break
                    self.commit(net, path)
                    tree.update(path)
                pending.pop(chosen)
                members.append(terminal)
            groups.append((tree, members))
        if len(groups) > 1 or net in self.sheet.supplies or net in self.sheet.labelled:
            for tree, members in groups:
                if not any(m.owner.startswith("port ") for m in members):
                    self.label_group(net, tree, members)
        elif not any(m.owner.startswith("port ") for m in groups[0][1]):
            self.name_group(net, *groups[0])
        return groups

    def name_group(self, net, tree, members):
        """Tag a wired net that has no label or port with its name, so that benches can still probe it."""
        board = self.board
        length = math.ceil(len(net) * CHAR_WIDTH * TAG_SIZE / GRID) + 1
        for point in sorted(tree, key=lambda p: (p[1], p[0])):
            if board.passing.get(point) != {0: net} or point in board.node:
                continue
            area = [(point[0] - step, point[1] - 1) for step in range(length + 1)]
            if all(p not in board.blocked and p not in board.node and p not in board.passing
                   and p not in board.reserved and board.soft.get(p, 0) < TEXT_COST for p in area):
                board.node[point] = net
                self.tags.append(Label(net, point, (-1, 0)))
                for p in area:
                    board.soft[p] = max(board.soft.get(p, 0), NOTE_COST)
                return
        self.label_group(net, tree, members)

    def label_steps(self, point, net):
        """Free directions from a wire point, the wire's own continuation first."""
        used = [step for step in STEPS if self.board.edge_owner(point, step) == net]
        order = [(0, -1), (0, 1), (-1, 0), (1, 0)]
        if len(used) == 1:
            order.insert(0, (-used[0][0], -used[0][1]))
        found = []
        for step in order:
            if step not in found and self.board.edge_owner(point, step) is None:
                found.append(step)
        return found

    def label_group(self, net, tree, members):
        """Put a label on a wired group, at a free spot reached by a short stub if needed."""
        board = self.board
        starts = []
        ends = sorted(tree, key=lambda p: (sum(self.board.edge_owner(p, step) == net for step in STEPS) != 1, p))
        for point in ends:
            exit_step = board.pin_exit.get(point)
            if exit_step is not None:
                if board.edge_owner(point, exit_step) is None:
                    run = self.label_run(point, exit_step, net)
                    if self.run_is_free(run):
                        self.add_label(net, point, exit_step)
                        return
                    starts.append((point, exit_step))
                continue
            if board.others_passing(point, net):
                continue
            for step in self.label_steps(point, net):
                if self.run_is_free(self.label_run(point, step, net)):
                    self.add_label(net, point, step)
                    return
            for step in STEPS:
                starts.append((point, step))

        def goal(point, arrival):
            if board.others_passing(point, net) or point in board.node:
                return None
            for step in STEPS:
                if step == (-arrival[0], -arrival[1]):
                    continue
                if self.run_is_free(self.label_run(point, step, net)):
                    return step
            return None

        found = self.search(net, starts, set(), self.window(list(tree), 15), goal)
        if found:
            path, step = found
            self.commit(net, path)
            self.add_label(net, path[-1], step)
            return
        member = members[0]
        self.warn(f"  {net}: no free spot for a label near {member.owner}; label placed on the pin")
        self.labels.append(Label(net, member.point, member.exit))

    def route(self):
        labelled = set(self.sheet.supplies) | self.sheet.labelled
        for net in self.sheet.supplies:
            self.route_net(net, self.sheet.supply_reach / GRID)
        for net in [net for net in self.sheet.nets() if net in self.sheet.labelled]:
            self.route_net(net, self.sheet.label_reach / GRID)
        nets = [net for net in self.sheet.nets() if net not in labelled]

        def spread(net):
            points = [t.point for t in self.terminals.get(net, [])
                      if t.owner.split(".")[0] not in self.labelled_devices]
            return (max(p[0] for p in points) - min(p[0] for p in points)
                    + max(p[1] for p in points) - min(p[1] for p in points)) if points else 0
        for net in sorted(nets, key=lambda n: (spread(n), n)):
            self.route_net(net, math.inf if net in self.sheet.wired else self.sheet.far / GRID)

    def run(self):
        self.place_devices()
        self.place_ports()
        self.route()
        return self

    # Write the sheet

    def wires(self):
        """Straight wire segments of every net, split at the net's own nodes."""
        segments = []
        board = self.board
        for (start, direction), net in sorted(board.edge.items()):
            step = (1, 0) if direction == 0 else (0, 1)
            before = (start[0] - step[0], start[1] - step[1])
            if board.edge.get((before, direction)) == net and board.node.get(start) != net:
                continue
            end = start
            while True:
                following = (end[0] + step[0], end[1] + step[1])
                end = following
                if board.node.get(end) == net or board.edge.get((end, direction)) != net:
                    break
            segments.append((net, start, end))
        return segments

    def text(self, description):
        lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        left, top = self.extent[0], self.extent[1]
        lines.append(f"T {{Drawn by tools/schematic/draw.py from {description}. "
                     f"Edit the description and draw again, not this file.}} "
                     f"{math.floor(left / GRID) * GRID} {math.floor(top / GRID) * GRID - 200} 0 0 0.3 0.3 {{}}")
        for symbol, x, y, rot, flip, properties in self.instances:
            lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{properties}}}")
        for net, start, end in self.wires():
            lines.append(f"N {start[0] * GRID} {start[1] * GRID} {end[0] * GRID} {end[1] * GRID} {{lab={net}}}")
        orientation = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (1, 0), (0, 1): (3, 0)}
        for index, label in enumerate(self.labels):
            rot, flip = orientation[label.direction]
            lines.append(f"C {{lab_pin.sym}} {label.point[0] * GRID} {label.point[1] * GRID} {rot} {flip} "
                         f"{{name=l{index + 1} lab={label.net}}}")
        for index, tag in enumerate(self.tags):
            lines.append(f"C {{lab_wire.sym}} {tag.point[0] * GRID} {tag.point[1] * GRID} 0 0 "
                         f"{{name=t{index + 1} lab={tag.net}}}")
        for text, x, y, size in self.notes:
            escaped = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
            lines.append(f"T {{{escaped}}} {x} {y} 0 0 {size} {size} {{}}")
        return "\n".join(lines) + "\n"


def wrap(text, width):
    lines = []
    for paragraph in text.split("\n"):
        lines += textwrap.wrap(paragraph, width) or [""]
    return "\n".join(lines)


def note_width(text, width, size):
    return max(len(line) for line in wrap(text, width).split("\n")) * CHAR_WIDTH * size


def parameters(text):
    found = {}
    for item in text.split():
        if "=" in item:
            key, value = item.split("=", 1)
            found[key] = value
    return found


def substitute(text, values):
    """Expand @name fields of a symbol text as xschem shows them."""
    return re.sub(r"@(\w+)", lambda m: values.get(m.group(1), ""), text)
