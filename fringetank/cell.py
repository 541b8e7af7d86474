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

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(layer, x0, y0, x1, y1))

    def add_rect(self, rect):
        self.rects.append(rect)

    def label(self, net, layer, x0, y0, x1, y1):
        if net not in self.ports:
            raise ValueError(f"label {net} in {self.name} is not a port")
        self.labels.append(Label(net, layer, x0, y0, x1, y1))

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
