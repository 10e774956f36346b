"""Cell build"""

import time
from pathlib import Path

from .library import CELLS
from .devices import DeviceCache


class BuildError(RuntimeError):
    """A cell that could not be built."""


def build(names=None, root="build", cache=None, report=print):
    """Write the GDS, SPICE and symbol of each named cell, or of every cell."""
    root = Path(root)
    names = list(names or CELLS)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        raise BuildError(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    cache = cache or DeviceCache(root / "devices")

    # draw every missing device variant in one Magic run
    wanted = [d for n in names for d in CELLS[n][1]()]
    paths = cache.ensure(wanted)

    results = {}
    for name in names:
        start = time.monotonic()
        describe, _, draw = CELLS[name]
        circuit = describe()
        spice = circuit.write_spice(root / "spice" / f"{name}.spice")
        circuit.write_symbol(root / "xschem" / f"{name}.sym")
        cell = draw(paths)
        missing = [p for p in circuit.port_names if p not in cell.labels]
        extra = [p for p in cell.labels if p not in circuit.port_names]
        if missing or extra:
            raise BuildError(f"{name}: layout labels differ from the ports "
                             f"(unlabelled {missing}, not ports {extra})")
        gds = cell.write(root / "gds" / f"{name}.gds")
        width, height = cell.bbox_um()
        report(f"{name}: {circuit.device_count()} devices, {width:.2f} x {height:.2f} um, "
               f"{gds} and {spice} in {time.monotonic() - start:.1f} s")
        results[name] = gds
    return results
