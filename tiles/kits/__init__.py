import importlib
import math

KITS = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, module):
        self.module = module
        self.name = module.NAME
        self.pdk = module.PDK
        self.grid = module.GRID
        self.layers = module.LAYERS
        self.models = module.MODELS

    def __getattr__(self, rule):
        try:
            return getattr(self.module, rule.upper())
        except AttributeError:
            raise AttributeError(f"kit {self.name} has no rule {rule}") from None

    def snap_up(self, value):
        """Round a length in um up to the kit's grid."""
        steps = math.ceil(round(value / self.grid, 6))
        return round(steps * self.grid, 6)

    def nm(self, value):
        """A length in um as integer database units (1 nm)."""
        return int(round(value * 1000))


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', known kits: {', '.join(KITS)}")
    return Kit(importlib.import_module(f"tiles.kits.{name}"))
