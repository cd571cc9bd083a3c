import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import DesignError, kits


def read_raw(path):
    """{vector name: values} of the one real plot in an ngspice binary raw file."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DesignError(f"{path}: the raw file can't be read ({error.strerror})") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DesignError(f"{path}: no binary section in the raw file")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()

    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            header[key.strip()] = value.strip()
    if header.get("Flags") != "real":
        raise DesignError(f"{path}: the raw file holds a {header.get('Flags', 'unnamed')} plot, not a real one")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise DesignError(f"{path}: the raw file's header is garbled") from error

    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise DesignError(f"{path}: garbled variable line {line!r}")
        names.append(unwrap(fields[1].lower()))
    if len(names) != count:
        raise DesignError(f"{path}: {len(names)} variables listed where the header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise DesignError(f"{path}: {len(body)} bytes of data where {count} vectors of {points} points need {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def unwrap(name):
    """The device probe inside ngspice's i(...) or v(...) wrapper."""
    if name[:2] in ("i(", "v(") and name.endswith(")") and name[2] == "@":
        return name[2:-1]
    return name


def version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except OSError as error:
        raise DesignError(f"ngspice can't be run ({error.strerror})") from error
    found = re.search(r"ngspice-(\S+)", text)
    if not found:
        raise DesignError("ngspice -v printed no version")
    return found.group(1)


def run(folder, kit, text, name="sweep.spice"):
    """Run one deck in its own folder with the project's .spiceinit and return what it printed; raise with
    the log's tail if it fails.

    HOME points at the run folder too, so that no .spiceinit of the user's joins the project's."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kits.spiceinit(folder, kit)
    (folder / name).write_text(text)
    environment = os.environ | {"HOME": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, errors="replace",
                              env=environment)
    except OSError as error:
        raise DesignError(f"ngspice can't be run ({error.strerror})") from error

    # stdout alone is returned, since messages on stderr may land inside its printed lines
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-8:])
        raise DesignError(f"{folder}: ngspice failed with status {done.returncode}\n{tail}")
    return done.stdout
