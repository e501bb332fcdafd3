"""Batch Magic runs that draw kit devices with the PDK's own generators."""

import functools
import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

DEFAULT_KIT = "sky130A"
RUN_LIMIT_SECONDS = 300
VERSION_LIMIT_SECONDS = 60
SETUP_SUFFIXES = (".magicrc", ".tech", ".tcl")


class MagicError(RuntimeError):
    """A kit device that cannot be drawn as asked, or a cache that cannot hold it."""


def pdk_root():
    """The folder named by PDK_ROOT, which holds the kits."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so no kit can be found")
    return Path(root)


def magicrc(kit=DEFAULT_KIT):
    """The kit's Magic start-up file under PDK_ROOT."""
    path = pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise MagicError(f"kit {kit!r} has no Magic set-up under PDK_ROOT ({path} is missing)")
    return path


def magic_binary():
    """The Magic executable: MAGIC if set, else magic, looked up on PATH."""
    found = shutil.which(os.environ.get("MAGIC", "magic"))
    if not found:
        raise MagicError("magic is not on PATH")
    return found


@functools.lru_cache(maxsize=None)
def magic_version(binary):
    """The version that a Magic executable reports, such as 8.3.629."""
    try:
        run = subprocess.run([binary, "--version"], capture_output=True, text=True, timeout=VERSION_LIMIT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MagicError(f"{binary} --version did not run: {error}") from None
    version = run.stdout.strip()
    if run.returncode != 0 or not version:
        raise MagicError(f"{binary} --version gave no version (exit {run.returncode})")
    return version


def cache_root():
    """The user's awatile cache folder: AWATILE_CACHE, else $XDG_CACHE_HOME/awatile, else ~/.cache/awatile."""
    named = os.environ.get("AWATILE_CACHE")
    if named:
        if not Path(named).is_absolute():
            raise MagicError(f"AWATILE_CACHE must be an absolute path, not {named!r}")
        return Path(named)

    # a relative XDG_CACHE_HOME is ignored, as the XDG base directory specification asks
    xdg = os.environ.get("XDG_CACHE_HOME")
    if xdg and Path(xdg).is_absolute():
        return Path(xdg) / "awatile"

    home = os.environ.get("HOME")
    if not home or not Path(home).is_absolute():
        raise MagicError("HOME is not set to an absolute path, so there is no cache folder for device cells "
                         "(set AWATILE_CACHE or XDG_CACHE_HOME)")
    return Path(home) / ".cache" / "awatile"


def default_cache():
    """The folder of device cells when none is given: magic/ in the user's cache folder."""
    return cache_root() / "magic"


def setup_key(kit=DEFAULT_KIT):
    """The name of the cache subfolder for one kit set-up, such as sky130A-0123456789ab.

    The hash covers the resolved path of the kit's magicrc, the contents of the Magic set-up files beside it
    (.magicrc, .tech and .tcl, which hold the rules and the device generators) and the version of Magic.
    """
    rcfile = magicrc(kit).resolve()
    digest = hashlib.sha256()
    digest.update(f"{rcfile}\n{magic_version(magic_binary())}\n".encode())
    for path in sorted(rcfile.parent.iterdir()):
        if path.suffix in SETUP_SUFFIXES and path.is_file():
            digest.update(f"{path.name}\n".encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest())
    return f"{kit}-{digest.hexdigest()[:12]}"


def format_value(value):
    """A parameter value as Magic's generators take it: 1 or 0 for a flag, at most three decimals for a size."""
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, float):
        return f"{value:.3f}".rstrip("0").rstrip(".")
    return str(value)


def cell_name(device, params):
    """The cell name of a device with these parameters, hashed when it would pass 60 characters."""
    short = device.replace("sky130_fd_pr__", "")
    words = [f"{key}{format_value(value).replace('.', 'p')}" for key, value in sorted(params.items())]
    name = "_".join([short] + words)
    if len(name) > 60:
        digest = hashlib.sha1(name.encode()).hexdigest()[:10]
        name = f"{short}_{digest}"
    return name


def generator_script(device, params, name, gds_path):
    """The Tcl script that draws one device as cell name and writes it to gds_path, relative to Magic's folder."""
    requested = " ".join(f"{key} {format_value(value)}" for key, value in sorted(params.items()))
    return f"""\
proc awatile_fail {{message}} {{
    puts stdout "AWATILE-FAIL $message"
    quit -noprompt
}}
if {{[info procs sky130::{device}_draw] eq ""}} {{
    awatile_fail "the kit has no generator for {device}"
}}
set requested [dict create {requested}]
if {{[catch {{
    set parameters [dict merge [sky130::{device}_defaults] $requested]
    set parameters [sky130::{device}_check $parameters]
}} message]}} {{
    awatile_fail "parameter check: $message"
}}
foreach key [dict keys $requested] {{
    set asked [dict get $requested $key]
    set given [dict get $parameters $key]
    if {{[string is double -strict $asked] && [string is double -strict $given]}} {{
        if {{abs($asked - $given) > 1e-6}} {{
            awatile_fail "the generator changed $key from $asked to $given"
        }}
    }} elseif {{$asked ne $given}} {{
        awatile_fail "the generator changed $key from $asked to $given"
    }}
}}
cellname rename (UNNAMED) {name}
load {name}
box 0 0 0 0
if {{[catch {{sky130::{device}_draw $parameters}} message]}} {{
    awatile_fail "generator: $message"
}}
if {{[catch {{gds write {gds_path}}} message]}} {{
    awatile_fail "gds write: $message"
}}
puts stdout "AWATILE-OK {name}"
quit -noprompt
"""


def device_gds(device, params, kit=DEFAULT_KIT, cache=None):
    """Return the path and cell name of the cached GDS of one kit device, drawing it first if needed.

    Sizes in params are in um. The cell is kept in cache/<setup_key(kit)>/, where cache is default_cache() when
    None is given.
    """
    cache = default_cache() if cache is None else Path(cache)
    rcfile = magicrc(kit)
    binary = magic_binary()
    name = cell_name(device, params)
    target = cache / setup_key(kit) / f"{name}.gds"
    if target.is_file():
        return target, name

    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        scratch = tempfile.TemporaryDirectory(dir=target.parent, prefix=".run-")
    except OSError as error:
        raise MagicError(f"the cache folder {target.parent} cannot be created ({error})") from None

    # concurrent runs each draw into their own scratch folder, and the rename into the cache is atomic
    with scratch as folder:
        folder = Path(folder)
        gds = folder / f"{name}.gds"
        script = folder / "draw.tcl"
        script.write_text(generator_script(device, params, name, gds.name))
        try:
            run = subprocess.run(
                [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS,
            )
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic did not finish drawing {name}") from None
        output = run.stdout + run.stderr
        failures = [line for line in output.splitlines() if line.startswith("AWATILE-FAIL")]
        if failures:
            raise MagicError(f"{device}: {failures[0][len('AWATILE-FAIL '):]}")
        if f"AWATILE-OK {name}" not in output or not gds.is_file() or gds.stat().st_size == 0:
            tail = "\n".join(output.splitlines()[-15:])
            raise MagicError(f"magic wrote no GDS for {name}:\n{tail}")
        os.replace(gds, target)
    return target, name
