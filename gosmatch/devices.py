"""Device variants drawn by the kit's Magic generators."""

import hashlib
import json
import os
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

MODELS = ("nfet_01v8", "pfet_01v8")
KIT_PREFIX = "sky130_fd_pr__"
GATE_CONTACTS = {"top": (1, 0), "bottom": (0, 1), "both": (1, 1), "none": (0, 0)}

# generator limits
W_MIN = {"nfet_01v8": 0.42, "pfet_01v8": 0.42}
L_MIN = 0.15
W_MAX = 28.0
L_MAX = 28.0
NF_MAX = 32
GRID = 0.005

# bump when the Tcl below changes, so every cached variant is redrawn
GENERATOR_REVISION = 1


class DeviceError(ValueError):
    """A device variant that the generators must not be asked for."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set; it must point at the folder that holds the kit")
    return Path(root)


def magicrc(kit):
    """Return the kit's magicrc, or refuse a kit that is not installed."""
    if not isinstance(kit, str) or not kit or "/" in kit:
        raise DeviceError(f"kit = {kit!r} is not a kit name")
    path = pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise DeviceError(f"kit = {kit!r} is not installed under {pdk_root()} (no {path.name})")
    return path


def _on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def _check_size(model, name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceError(f"{model}: {name} = {value!r} is not a number of um")
    if value < low - 1e-9:
        raise DeviceError(f"{model}: {name} = {value:g} um is below the minimum {low:g} um")
    if value > high + 1e-9:
        raise DeviceError(f"{model}: {name} = {value:g} um is above the maximum {high:g} um")
    if not _on_grid(value):
        raise DeviceError(f"{model}: {name} = {value:g} um is off the {GRID * 1000:g} nm grid")


@dataclass(frozen=True)
class Device:
    """One generator call: model, size, fingers and where the gate is contacted."""

    model: str
    w: float
    l: float
    nf: int = 1
    gate: str = "top"
    kit: str = "sky130A"

    def __post_init__(self):
        model = self.model
        if isinstance(model, str) and model.startswith(KIT_PREFIX):
            model = model[len(KIT_PREFIX):]
            object.__setattr__(self, "model", model)
        if model not in MODELS:
            raise DeviceError(f"model = {self.model!r} is not one of {', '.join(MODELS)}")
        _check_size(model, "w", self.w, W_MIN[model], W_MAX)
        _check_size(model, "l", self.l, L_MIN, L_MAX)
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or not 1 <= self.nf <= NF_MAX:
            raise DeviceError(f"{model}: nf = {self.nf!r} must be a whole number from 1 to {NF_MAX}")
        if self.gate not in GATE_CONTACTS:
            raise DeviceError(f"{model}: gate = {self.gate!r} must be one of {', '.join(GATE_CONTACTS)}")
        magicrc(self.kit)

    @property
    def spice_model(self):
        return KIT_PREFIX + self.model

    def parameters(self):
        """Parameters handed to the generator on top of the kit's defaults."""
        top, bottom = GATE_CONTACTS[self.gate]
        return {
            "w": f"{self.w:.3f}",
            "l": f"{self.l:.3f}",
            "nf": str(self.nf),
            "m": "1",
            "guard": "0",
            "topc": str(top),
            "botc": str(bottom),
            "viagate": "0",
            "viasrc": "100",
            "viadrn": "100",
            "full_metal": "1",
        }

    def key(self):
        record = asdict(self) | {"revision": GENERATOR_REVISION, "parameters": self.parameters()}
        return json.dumps(record, sort_keys=True)

    @property
    def cell_name(self):
        digest = hashlib.sha1(self.key().encode()).hexdigest()[:8]
        size = f"w{round(self.w * 1000)}_l{round(self.l * 1000)}_nf{self.nf}"
        return f"gm_{self.model}_{size}_{self.gate}_{digest}"


# the kit's extra-high poly resistor, drawn as a snake of equal legs
RESISTOR = "res_xhigh_po_0p35"
LEG_MIN = 0.5
TURN = 0.53  # length that Magic's extraction counts for each turn of a snake (um)
LEGS_MAX = 16


@dataclass(frozen=True)
class Resistor:
    """One snake of the extra-high poly resistor, legs of one length side by side."""

    leg: float
    legs: int = 1
    kit: str = "sky130A"
    model = RESISTOR

    def __post_init__(self):
        _check_size(RESISTOR, "leg", self.leg, LEG_MIN, W_MAX)
        if isinstance(self.legs, bool) or not isinstance(self.legs, int) or not 1 <= self.legs <= LEGS_MAX:
            raise DeviceError(f"{RESISTOR}: legs = {self.legs!r} must be a whole number from 1 to {LEGS_MAX}")
        magicrc(self.kit)

    @property
    def spice_model(self):
        return KIT_PREFIX + RESISTOR

    @property
    def length(self):
        """The length between the contact heads, as the extraction counts it (um)."""
        return round(self.legs * self.leg + (self.legs - 1) * TURN, 3)

    def parameters(self):
        return {
            "l": f"{self.leg:.3f}",
            "nx": str(self.legs),
            "snake": "1" if self.legs > 1 else "0",
            "m": "1",
            "guard": "0",
            "full_metal": "1",
        }

    def key(self):
        record = asdict(self) | {"model": RESISTOR, "revision": GENERATOR_REVISION, "parameters": self.parameters()}
        return json.dumps(record, sort_keys=True)

    @property
    def cell_name(self):
        digest = hashlib.sha1(self.key().encode()).hexdigest()[:8]
        return f"gm_{RESISTOR}_l{round(self.leg * 1000)}_x{self.legs}_{digest}"


def generator_tcl(devices, folder):
    """Magic Tcl that draws each device and writes it as its own GDS."""
    lines = ["set failed 0"]
    for device in devices:
        params = " ".join(f"{k} {v}" for k, v in device.parameters().items())
        gds = Path(folder) / f"{device.cell_name}.gds"
        lines += [
            "if {[catch {",
            f"    load {device.cell_name}",
            "    box 0 0 0 0",
            f"    set p [dict merge [sky130::{device.spice_model}_defaults] {{{params}}}]",
            f"    sky130::{device.spice_model}_draw $p",
            f"    gds write {{{gds}}}",
            "} msg]} {",
            f'    puts stderr "gosmatch: {device.cell_name}: $msg"',
            "    set failed 1",
            "}",
        ]
    lines += ["if {$failed} { exit 3 }", "quit -noprompt", ""]
    return "\n".join(lines)


class DeviceCache:
    """Device GDS files under one folder, each drawn once for its parameters."""

    def __init__(self, folder, magic="magic"):
        self.folder = Path(folder)
        self.magic = magic
        self.runs = 0

    def path(self, device):
        return self.folder / f"{device.cell_name}.gds"

    def _stamp(self, device):
        return self.folder / f"{device.cell_name}.json"

    def cached(self, device):
        stamp = self._stamp(device)
        if not self.path(device).exists() or not stamp.exists():
            return False
        try:
            return json.loads(stamp.read_text()) == json.loads(device.key())
        except (OSError, ValueError):
            return False

    def ensure(self, devices):
        """Draw whatever is not cached yet, in one Magic run, and return the GDS paths."""
        unique = list(dict.fromkeys(devices))
        missing = [d for d in unique if not self.cached(d)]
        if missing:
            self._draw(missing)
        return {d: self.path(d) for d in unique}

    def _draw(self, devices):
        self.folder.mkdir(parents=True, exist_ok=True)
        kits = {d.kit for d in devices}
        if len(kits) != 1:
            raise DeviceError(f"one Magic run draws one kit, not {sorted(kits)}")
        script = self.folder / "draw.tcl"
        script.write_text(generator_tcl(devices, self.folder.resolve()))
        for device in devices:
            self._stamp(device).unlink(missing_ok=True)

        # run Magic in the cache folder, where it leaves its .mag and .ext files
        command = [self.magic, "-dnull", "-noconsole", "-rcfile", str(magicrc(kits.pop())), script.name]
        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=600)
        except FileNotFoundError:
            raise DeviceError(f"Magic ({self.magic}) is not installed or not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DeviceError(f"Magic did not finish drawing {len(devices)} devices in 600 s") from None
        self.runs += 1
        (self.folder / "draw.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            errors = [line for line in result.stderr.splitlines() if line.startswith("gosmatch:")]
            detail = "; ".join(errors) or f"exit status {result.returncode}"
            raise DeviceError(f"Magic failed to draw devices: {detail} (log in {self.folder / 'draw.log'})")

        for device in devices:
            gds = self.path(device)
            if not gds.is_file() or gds.stat().st_size == 0:
                raise DeviceError(f"Magic wrote no GDS for {device.cell_name} (log in {self.folder / 'draw.log'})")
            self._stamp(device).write_text(device.key())
