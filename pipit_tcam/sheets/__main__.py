import argparse
import sys

from . import drawings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pipit_tcam.sheets")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="xschem")
    args = parser.parse_args(argv)
    modules = drawings()
    for cell in args.cells or list(modules):
        if cell not in modules:
            parser.error(f"no drawing of {cell}")
        if hasattr(modules[cell], "symbol"):
            print(modules[cell].symbol(args.out))
        print(modules[cell].draw().write(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
