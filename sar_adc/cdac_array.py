import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from awatile import capacitor_array, tables

TABLE = Path(__file__).with_name("weights.toml")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac_array.gds")
    table, centre_net = tables.read_table(TABLE)
    builder, _ = capacitor_array.build("cdac_array", table, centre_net)
    builder.write(output)


if __name__ == "__main__":
    main()
