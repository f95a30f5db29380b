"""Cell generators"""

import argparse
import sys
from pathlib import Path


def main(name, build, argv=None):
    """Write one generated cell as GDS; exit status 1 with the path named on a bad output."""
    parser = argparse.ArgumentParser(prog=f"python -m malift.cells.{name}", description=f"Generate {name} as GDS.")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if out.suffix.lower() != ".gds":
        print(f"{name}: error: {out} is not a .gds file, the generator writes GDS only", file=sys.stderr)
        return 1

    drawing = build()
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        drawing.write(out)
    except (OSError, RuntimeError) as error:
        print(f"{name}: error: cannot write {out}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {out}")
    return 0
