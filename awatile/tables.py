"""Weight tables shared by the array layout, its schematic and its benches."""

import tomllib
from pathlib import Path


class TableError(ValueError):
    pass


def check_table(table, centre_net):
    """Refuse an empty table, a count that is not a whole number of at least 1, or a centre net not in the table."""
    if not table:
        raise TableError("the weight table is empty")
    for net, count in table.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise TableError(f"net {net} needs a whole number of units of at least 1, not {count!r}")
    if centre_net not in table:
        raise TableError(f"the centre net {centre_net} is not in the table")


def read_table(path):
    """The units of every bottom-plate net, and the net placed at the centre."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"weight table {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"weight table {path} cannot be read: {error}") from None
    table, centre_net = data.get("units"), data.get("lsb_net")
    if not isinstance(table, dict) or not isinstance(centre_net, str):
        raise TableError(f"weight table {path} needs lsb_net and a [units] table")
    check_table(table, centre_net)
    return dict(table), centre_net
