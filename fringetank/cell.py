from dataclasses import dataclass, field

GRID_NM = 5


def nm(value_um):
    """Convert microns to whole nanometres on the 5 nm manufacturing grid."""
    value = round(value_um * 1000)
    if value % GRID_NM:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return value


def snap_up(value_nm):
    return -(-value_nm // GRID_NM) * GRID_NM


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"rectangle on {self.layer} is off the grid: {self}")

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Label(self.net, self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Device:
    """One schematic device: a kit model, its terminals in symbol order and its sizes."""

    name: str
    model: str
    terminals: dict
    params: dict

    def renamed(self, prefix, nets):
        terminals = {pin: nets.get(net, f"{prefix}_{net}") for pin, net in self.terminals.items()}
        return Device(f"{self.name}{prefix}", self.model, terminals, dict(self.params))


@dataclass
class Instance:
    cell: "Cell"
    name: str
    dx: int
    dy: int
    nets: dict


@dataclass
class Cell:
    name: str
    ports: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    joined: list = field(default_factory=list)  # (model, nets whose unit stays apart) for join_series
    names: list = field(default_factory=list)  # plain labels that name inner nets for extraction

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(layer, x0, y0, x1, y1))

    def add_rect(self, rect):
        self.rects.append(rect)

    def label(self, net, layer, x0, y0, x1, y1):
        if net not in self.ports:
            raise ValueError(f"label {net} in {self.name} is not a port")
        self.labels.append(Label(net, layer, x0, y0, x1, y1))

    def name_net(self, net, layer, x0, y0, x1, y1):
        """Name an inner net with a plain label, which is no port."""
        if net in self.ports:
            raise ValueError(f"{net} in {self.name} is a port; label it as one")
        self.names.append(Label(net, layer, x0, y0, x1, y1))

    def place(self, cell, name, dx, dy, nets):
        """Place another cell; its ports join the nets given, its other nets stay local."""
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise ValueError(f"instance {name} of {cell.name} leaves ports {missing} unconnected")
        self.instances.append(Instance(cell, name, dx, dy, dict(nets)))

    def flat_rects(self):
        out = list(self.rects)
        for inst in self.instances:
            out.extend(rect.moved(inst.dx, inst.dy) for rect in inst.cell.flat_rects())
        return out

    def flat_devices(self):
        out = list(self.devices)
        for inst in self.instances:
            out.extend(device.renamed(inst.name, inst.nets) for device in inst.cell.flat_devices())
        for model, apart in self.joined:
            out = join_series(out, model, self.ports, apart)
        return out

    def bbox(self, layers=None):
        rects = [r for r in self.flat_rects() if layers is None or r.layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has no shapes")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def nets(self):
        names = set(self.ports)
        for device in self.flat_devices():
            names.update(device.terminals.values())
        return sorted(names)


def join_series(devices, model, ports, apart=()):
    """Devices with each series chain of model resistors joined into one of the summed length.

    A chain runs through inner nets that touch exactly two devices, both of the model, with
    the same body and parameters other than L, and no port on the net. A unit with a terminal
    on a net of apart stays a device of its own, so that the net keeps the unit's own parasitic
    capacitance. netgen's series rule (l added, w critical) matches the joined device to the
    layout's units.
    """
    touches = {}
    for device in devices:
        for net in device.terminals.values():
            touches.setdefault(net, []).append(device)
    apart = set(apart)

    def joinable(device):
        return (device.model == model and set(device.terminals) == {"P", "M", "B"}
                and not apart & {device.terminals["P"], device.terminals["M"]})

    def alike(first, second):
        same = {key: value for key, value in first.params.items() if key != "L"}
        return first.terminals["B"] == second.terminals["B"] and same == {
            key: value for key, value in second.params.items() if key != "L"}

    def inner(net):
        pair = touches.get(net, [])
        return (net not in ports and len(pair) == 2 and all(joinable(device) for device in pair)
                and alike(*pair)
                and all(list(device.terminals.values()).count(net) == 1 for device in pair))

    out, done = [], set()
    for device in devices:
        if id(device) in done:
            continue
        if not joinable(device):
            out.append(device)
            continue
        # walk to one end of the chain, then along it to the other
        end, came = device, None
        while True:
            step = next((net for net in (end.terminals["P"], end.terminals["M"])
                         if net != came and inner(net)), None)
            if step is None:
                break
            following = next(other for other in touches[step] if other is not end)
            if following is device:
                raise ValueError(f"{model} units around {step} close a loop")
            end, came = following, step
        start = next(net for net in (end.terminals["P"], end.terminals["M"]) if net != came) \
            if came is not None else end.terminals["P"]
        units, net, current, length = [], start, end, 0.0
        while True:
            units.append(current)
            done.add(id(current))
            length += current.params["L"]
            net = current.terminals["M"] if current.terminals["P"] == net else current.terminals["P"]
            if not inner(net):
                break
            current = next(other for other in touches[net] if other is not current)
        if len(units) == 1:
            out.append(device)
            continue
        terminals = {"P": start, "M": net, "B": units[0].terminals["B"]}
        out.append(Device(units[0].name, model, terminals, dict(units[0].params, L=round(length, 6))))
    return out
