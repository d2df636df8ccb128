import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self) -> Path:
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def spice_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"


SUPPORTED = ("sky130A",)


def find_kit(name: str | None = None) -> Kit:
    name = name or os.environ.get("PDK") or "sky130A"
    if name not in SUPPORTED:
        raise KitError(f"kit {name!r} is not supported; jelcal draws for {', '.join(SUPPORTED)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    kit = Kit(name, root)
    if not kit.magicrc.is_file():
        raise KitError(f"kit {name!r} is not installed under {pdk_root} (no {kit.magicrc.name})")
    return kit
