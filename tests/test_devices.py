"""Device layer"""

import pytest

from gosmatch.devices import Device, DeviceCache, DeviceError, Resistor

from conftest import have_magic


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8", "sky130_fd_pr__nfet_01v8"])
def test_smallest_device_is_accepted(model):
    device = Device(model, 0.42, 0.15)
    assert device.spice_model.startswith("sky130_fd_pr__")


@pytest.mark.parametrize("kwargs", [{"w": 28.0}, {"l": 28.0}, {"nf": 32}])
def test_largest_device_is_accepted(kwargs):
    Device(**({"model": "nfet_01v8", "w": 0.84, "l": 0.15} | kwargs))


@pytest.mark.parametrize("kwargs, parameter", [
    ({"w": 0.41}, "w = 0.41"),
    ({"l": 0.14}, "l = 0.14"),
    ({"w": 28.005}, "w = 28.005"),
    ({"l": 28.005}, "l = 28.005"),
    ({"nf": 33}, "nf = 33"),
    ({"w": 0.843}, "grid"),
    ({"nf": 0}, "nf = 0"),
    ({"nf": 1.5}, "nf = 1.5"),
    ({"gate": "left"}, "gate = 'left'"),
    ({"w": "0.84"}, "not a number"),
])
def test_bad_size_is_refused_by_name(kwargs, parameter):
    args = {"model": "nfet_01v8", "w": 0.84, "l": 0.15} | kwargs
    with pytest.raises(DeviceError) as error:
        Device(**args)
    print(error.value)
    assert parameter in str(error.value)


@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "xfet_01v8", ""])
def test_unknown_model_is_refused(model):
    with pytest.raises(DeviceError, match="model = "):
        Device(model, 0.84, 0.15)


def test_unknown_kit_is_refused():
    with pytest.raises(DeviceError, match="kit = 'nokit' is not installed"):
        Device("nfet_01v8", 0.84, 0.15, kit="nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT"):
        Device("nfet_01v8", 0.84, 0.15)


def test_cell_names_differ_per_variant():
    names = {Device("nfet_01v8", 0.84, 0.15, gate=g).cell_name for g in ("top", "bottom", "both", "none")}
    names.add(Device("nfet_01v8", 0.85, 0.15).cell_name)
    names.add(Device("pfet_01v8", 0.84, 0.15).cell_name)
    assert len(names) == 6


def test_cached_device_is_reused_and_changed_one_is_not(tmp_path):
    assert have_magic(), "Magic is not on PATH, so no device can be drawn"
    device = Device("nfet_01v8", 0.84, 0.15)
    cache = DeviceCache(tmp_path)
    first = cache.ensure([device])[device]
    stamp = first.stat().st_mtime_ns
    assert cache.runs == 1
    print(f"drew {first.name}")

    # same parameters through a new cache: no Magic run, file untouched
    again = DeviceCache(tmp_path)
    assert again.ensure([device])[device] == first
    assert again.runs == 0
    assert first.stat().st_mtime_ns == stamp

    # one parameter changed: a new variant is drawn beside the old one
    wider = Device("nfet_01v8", 0.86, 0.15)
    path = again.ensure([device, wider])[wider]
    assert again.runs == 1
    assert path != first and path.is_file()
    assert first.stat().st_mtime_ns == stamp


def test_missing_magic_fails_clearly(tmp_path):
    cache = DeviceCache(tmp_path, magic="no-such-magic")
    with pytest.raises(DeviceError, match="not installed or not on PATH"):
        cache.ensure([Device("nfet_01v8", 0.84, 0.15)])


def test_magic_that_writes_nothing_fails_clearly(tmp_path):
    cache = DeviceCache(tmp_path, magic="true")
    with pytest.raises(DeviceError, match="wrote no GDS"):
        cache.ensure([Device("nfet_01v8", 0.84, 0.15)])


def test_resistor_length_counts_the_turns():
    leg = Resistor(8.1, 4)
    print(f"{leg.cell_name}: {leg.length} um")
    assert leg.length == pytest.approx(4 * 8.1 + 3 * 0.53)
    assert Resistor(10.0).length == pytest.approx(10.0)
    assert leg.parameters()["snake"] == "1" and Resistor(10.0).parameters()["snake"] == "0"
    assert leg.spice_model == "sky130_fd_pr__res_xhigh_po_0p35"


@pytest.mark.parametrize("kwargs, phrase", [
    ({"leg": 0.495}, "below the minimum"),
    ({"leg": 28.005}, "above the maximum"),
    ({"leg": 8.102}, "grid"),
    ({"leg": "8"}, "not a number"),
    ({"leg": 8.1, "legs": 0}, "legs = 0"),
    ({"leg": 8.1, "legs": 17}, "legs = 17"),
    ({"leg": 8.1, "legs": 2.0}, "legs = 2.0"),
    ({"leg": 8.1, "kit": "nokit"}, "not installed"),
])
def test_bad_resistor_is_refused(kwargs, phrase):
    with pytest.raises(DeviceError) as error:
        Resistor(**kwargs)
    print(error.value)
    assert phrase in str(error.value)


def test_resistor_edges_are_accepted():
    Resistor(0.5, 1)
    Resistor(28.0, 16)


def test_resistor_and_device_names_differ():
    assert Resistor(8.1, 4).cell_name != Resistor(8.1, 3).cell_name != Resistor(8.2, 4).cell_name
