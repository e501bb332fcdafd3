import hashlib
import os
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from awatile import capacitor_array, magic, tables
from awatile.layout import LABEL_DATATYPE, LAYERS

MIM = "sky130_fd_pr__cap_mim_m3_1"
FULL_TABLE = "sar_adc/weights.toml"
TEST_TABLE = "primitives/cdac_test.toml"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def fake_magic(folder, version):
    script = folder / f"magic-{version}"
    script.write_text(f"#!/bin/sh\necho {version}\n")
    script.chmod(0o755)
    return script


def fake_kit(root):
    folder = root / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.magicrc").write_text("tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech\n")
    (folder / "sky130A.tech").write_text("tech\n  sky130A\nend\n")
    (folder / "sky130A.tcl").write_text("proc sky130::draw {} {}\n")
    return folder


@pytest.fixture
def cache_environment(tmp_path, monkeypatch):
    for name in ("AWATILE_CACHE", "XDG_CACHE_HOME"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    return tmp_path / "home"


def test_cache_follows_home(cache_environment):
    assert magic.default_cache() == cache_environment / ".cache" / "awatile" / "magic"


def test_empty_variables_count_as_unset(cache_environment, monkeypatch):
    monkeypatch.setenv("AWATILE_CACHE", "")
    monkeypatch.setenv("XDG_CACHE_HOME", "")
    assert magic.default_cache() == cache_environment / ".cache" / "awatile" / "magic"


def test_cache_follows_xdg_cache_home(cache_environment, tmp_path, monkeypatch):
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert magic.default_cache() == tmp_path / "xdg" / "awatile" / "magic"


def test_relative_xdg_cache_home_is_ignored(cache_environment, monkeypatch):
    monkeypatch.setenv("XDG_CACHE_HOME", "relative/cache")
    assert magic.default_cache() == cache_environment / ".cache" / "awatile" / "magic"


def test_awatile_cache_comes_first(cache_environment, tmp_path, monkeypatch):
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    monkeypatch.setenv("AWATILE_CACHE", str(tmp_path / "own"))
    assert magic.default_cache() == tmp_path / "own" / "magic"


def test_relative_awatile_cache_is_refused(cache_environment, monkeypatch):
    monkeypatch.setenv("AWATILE_CACHE", "build/cache")
    with pytest.raises(magic.MagicError, match="absolute"):
        magic.default_cache()


@pytest.mark.parametrize("home", [None, "", "relative/home"])
def test_missing_home_is_refused(cache_environment, tmp_path, monkeypatch, home):
    if home is None:
        monkeypatch.delenv("HOME")
    else:
        monkeypatch.setenv("HOME", home)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(magic.MagicError, match="HOME"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0})
    assert list(tmp_path.iterdir()) == []


def test_cache_that_cannot_be_made_is_refused(cache_environment, tmp_path, monkeypatch):
    blocker = tmp_path / "file"
    blocker.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("MAGIC", str(fake_magic(tmp_path, "8.3.0")))
    fake_kit(tmp_path / "pdk")
    monkeypatch.setenv("AWATILE_CACHE", str(blocker / "cache"))
    with pytest.raises(magic.MagicError, match="cannot be created"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0})


def test_cache_is_the_same_from_every_folder(cache_environment, tmp_path):
    code = "from awatile import magic; print(magic.default_cache())"
    places = []
    for name in ("one", "two"):
        folder = tmp_path / name
        folder.mkdir()
        environment = {**os.environ, "HOME": str(cache_environment)}
        process = subprocess.run([sys.executable, "-c", code], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=60)
        assert process.returncode == 0, process.stderr
        places.append(process.stdout.strip())
    assert places[0] == places[1] == str(cache_environment / ".cache" / "awatile" / "magic")


def test_setup_key_separates_kit_set_ups(tmp_path, monkeypatch):
    old = fake_magic(tmp_path, "8.3.0")
    monkeypatch.setenv("MAGIC", str(old))
    for name in ("first", "second"):
        fake_kit(tmp_path / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "first"))
    first = magic.setup_key()
    assert first.startswith("sky130A-") and first == magic.setup_key()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "second"))
    second = magic.setup_key()
    assert second != first

    # a generator changed in place, size and time stamp kept
    generator = tmp_path / "second" / "sky130A" / "libs.tech" / "magic" / "sky130A.tcl"
    stamp = generator.stat()
    generator.write_text(generator.read_text().replace("draw", "DRAW"))
    os.utime(generator, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert generator.stat().st_size == stamp.st_size
    assert magic.setup_key() not in (first, second)

    monkeypatch.setenv("MAGIC", str(fake_magic(tmp_path, "8.3.1")))
    changed = magic.setup_key()
    monkeypatch.setenv("MAGIC", str(old))
    assert changed != magic.setup_key()


def test_setup_key_of_a_made_up_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", str(fake_magic(tmp_path, "8.3.0")))
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.setup_key("nokit")


def test_magic_that_gives_no_version(tmp_path, monkeypatch):
    broken = tmp_path / "magic-broken"
    broken.write_text("#!/bin/sh\nexit 3\n")
    broken.chmod(0o755)
    with pytest.raises(magic.MagicError, match="no version"):
        magic.magic_version(str(broken))


@pytest.mark.kit
def test_two_kit_set_ups_do_not_share_cells(tmp_path, monkeypatch):
    source = magic.magicrc().parent
    copy = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic"
    copy.mkdir(parents=True)
    for suffix in magic.SETUP_SUFFIXES:
        shutil.copy2(source / f"sky130A{suffix}", copy)

    cells = []
    for root in (magic.pdk_root(), tmp_path / "pdk"):
        monkeypatch.setenv("PDK_ROOT", str(root))
        path, _ = magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, cache=tmp_path / "cache")
        cells.append(path)
    assert cells[0].parent != cells[1].parent
    assert sorted(path.parent.name for path in (tmp_path / "cache").rglob("*.gds")) == sorted(
        path.parent.name for path in cells)


@pytest.mark.kit
def test_concurrent_draws_leave_one_cell(tmp_path):
    code = ("import sys; from awatile import magic; "
            f"magic.device_gds({MIM!r}, {{'w': 2.0, 'l': 2.0}}, cache=sys.argv[1])")
    processes = [subprocess.Popen([sys.executable, "-c", code, str(tmp_path / "cache")], stderr=subprocess.PIPE,
                                  text=True) for _ in range(3)]
    for process in processes:
        _, error = process.communicate(timeout=300)
        assert process.returncode == 0, error
    folder, = (tmp_path / "cache").iterdir()
    assert [path.name for path in folder.iterdir()] == [f"{magic.cell_name(MIM, {'w': 2.0, 'l': 2.0})}.gds"]


@pytest.mark.kit
def test_default_cache_holds_the_cell(cache_environment, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path, name = magic.device_gds(MIM, {"w": 2.0, "l": 2.0})
    assert path == magic.default_cache() / magic.setup_key() / f"{name}.gds"
    assert path.is_file()
    assert not (tmp_path / "build").exists()


def test_made_up_kit_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, kit="nokit", cache=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, cache=tmp_path)


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, cache=tmp_path)


@pytest.mark.kit
def test_generator_that_changes_a_size_leaves_nothing(tmp_path):
    with pytest.raises(magic.MagicError, match="changed w"):
        magic.device_gds(MIM, {"w": 1.0, "l": 2.0}, cache=tmp_path)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


@pytest.mark.kit
def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="no generator"):
        magic.device_gds("sky130_fd_pr__cap_mim_m9_9", {"w": 2.0, "l": 2.0}, cache=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))


@pytest.mark.kit
def test_rebuilds_are_byte_identical(tmp_path):
    table, centre = tables.read_table(TEST_TABLE)
    paths = []
    for run in ("first", "second"):
        builder, _ = capacitor_array.build("cdac_test", table, centre, cache=tmp_path / run / "cache")
        paths.append(builder.write(tmp_path / run / "cdac_test.gds"))
    assert digest(paths[0]) == digest(paths[1])


@pytest.mark.kit
def test_every_net_has_a_pin_label(tmp_path):
    table, centre = tables.read_table(TEST_TABLE)
    builder, _ = capacitor_array.build("cdac_test", table, centre, cache=tmp_path / "cache")
    path = builder.write(tmp_path / "cdac_test.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    labels = set()
    for name in ("m2", "m3", "m4"):
        index = layout.find_layer(LAYERS[name][0], LABEL_DATATYPE)
        if index is not None:
            labels |= {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == set(table) | {"TOP", "VSS"}


def test_full_table_placement():
    table, centre = tables.read_table(FULL_TABLE)
    placement = capacitor_array.place(table, centre)
    assert (placement.rows, placement.columns) == (23, 23)
    counts = placement.counts()
    assert {net: counts[net] for net in table} == table
    assert counts[capacitor_array.SPARE] == 1
    assert placement.cells[(0, 0)] == centre
    for net in table:
        if net != "BOTH":
            assert placement.centroid(net) == (0, 0), net
    spare = placement.offsets(capacitor_array.SPARE)
    half = placement.rows // 2
    assert spare == [(0, -half)]
    assert placement.offsets("BOTH") == [(0, half)]


def test_weights_spread_over_the_array():
    table, centre = tables.read_table(FULL_TABLE)
    placement = capacitor_array.place(table, centre)
    half = placement.rows // 2
    for net, count in table.items():
        if count < 16:
            continue
        radii = [max(abs(x), abs(y)) for x, y in placement.offsets(net)]
        assert min(radii) <= half // 3 and max(radii) >= half - 2, net


def test_small_table_has_no_spare():
    table, centre = tables.read_table(TEST_TABLE)
    placement = capacitor_array.place(table, centre)
    assert (placement.rows, placement.columns) == (3, 5)
    assert capacitor_array.SPARE not in placement.counts()
    for net in table:
        assert placement.centroid(net) == (0, 0)


@pytest.mark.parametrize("first, second", [(("A", 3), ("B", 5)), (("B", 5), ("A", 3))])
def test_two_odd_weights_keep_their_centroids_in_either_order(first, second):
    table = dict([first, second, ("L", 1)])
    placement = capacitor_array.place(table, "L")
    for net in ("A", "B"):
        assert placement.centroid(net) == (0, 0)
        assert placement.counts()[net] == table[net]


@pytest.mark.parametrize(
    "table, centre, message",
    [
        ({}, "L", "empty"),
        ({"A": 0, "L": 1}, "L", "at least 1"),
        ({"A": 2.5, "L": 1}, "L", "whole number"),
        ({"A": 2, "L": 1}, "X", "centre net"),
    ],
)
def test_impossible_tables_are_refused(table, centre, message):
    with pytest.raises(tables.TableError, match=message):
        capacitor_array.place(table, centre)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(tables.TableError, match="does not exist"):
        tables.read_table(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('lsb_net = "BOT0"\n[units]\nBOT1 = \n')
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.read_table(garbled)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text('[units]\nBOT1 = 2\n')
    with pytest.raises(tables.TableError, match="lsb_net"):
        tables.read_table(wrong)
