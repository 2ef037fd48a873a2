import dataclasses
import json
from pathlib import Path

from . import kit


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor of a cell. w_um is the width of one finger; the device has nf fingers of that width."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    nf: int
    role: str
    match: str = ""

    @property
    def model(self):
        return kit.MODELS[self.kind]

    @property
    def w_total_um(self):
        return self.w_um * self.nf


@dataclasses.dataclass(frozen=True)
class Cell:
    """A cell: its ports in order, its devices, and the nets of its signal path (for the saturation check)."""

    name: str
    ports: tuple
    devices: tuple
    signal_path: tuple = ()

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found |= dict.fromkeys((device.d, device.g, device.s, device.b))
        return list(found)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        return cls(data["name"], tuple(data["ports"]), tuple(Device(**one) for one in data["devices"]),
                   tuple(data.get("signal_path", ())))

    @classmethod
    def read(cls, path):
        return cls.from_json(Path(path).read_text())
