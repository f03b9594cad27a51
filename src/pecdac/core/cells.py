from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    d: str = ""
    g: str = ""
    s: str = ""
    b: str = ""

    @property
    def is_cap(self):
        return self.model.startswith("cap_")

    @property
    def is_pfet(self):
        return self.model.startswith("pfet")

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    order: tuple = ()    # net order of the wiring channels, from the first track out
