import sys
from pathlib import Path

from awatile import capacitor_array

if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac_radix.gds"
    capacitor_array.write_cell("cdac_radix", Path(__file__).with_suffix(".toml"), output)
