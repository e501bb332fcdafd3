"""Batch Magic runs that draw kit devices with the PDK's own generators."""

import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

DEFAULT_KIT = "sky130A"
DEFAULT_CACHE = Path("build/cache/magic")
RUN_LIMIT_SECONDS = 300


class MagicError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so no kit can be found")
    return Path(root)


def magicrc(kit=DEFAULT_KIT):
    path = pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise MagicError(f"kit {kit!r} has no Magic set-up under PDK_ROOT ({path} is missing)")
    return path


def magic_binary():
    found = shutil.which(os.environ.get("MAGIC", "magic"))
    if not found:
        raise MagicError("magic is not on PATH")
    return found


def format_value(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, float):
        return f"{value:.3f}".rstrip("0").rstrip(".")
    return str(value)


def cell_name(device, params):
    short = device.replace("sky130_fd_pr__", "")
    words = [f"{key}{format_value(value).replace('.', 'p')}" for key, value in sorted(params.items())]
    name = "_".join([short] + words)
    if len(name) > 60:
        digest = hashlib.sha1(name.encode()).hexdigest()[:10]
        name = f"{short}_{digest}"
    return name


def generator_script(device, params, name, gds_path):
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


def device_gds(device, params, kit=DEFAULT_KIT, cache=DEFAULT_CACHE):
    """Return the cached GDS of one kit device, drawing it first if needed."""
    rcfile = magicrc(kit)
    binary = magic_binary()
    name = cell_name(device, params)
    cache = Path(cache)
    target = cache / kit / f"{name}.gds"
    if target.is_file():
        return target, name

    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=target.parent, prefix=".run-") as folder:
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
