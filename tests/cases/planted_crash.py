#!/usr/bin/env python3
import builtins
import os
import runpy
import sys

import klayout.db as db


class BrokenExtraction(db.LayoutToNetlist):
    def extract_netlist(self):
        raise RuntimeError("planted in the netlist extraction")


# one check run as a script with an exception planted at a given stage: the import of KLayout,
# the netlist extraction inside the check, or the printing of its verdict after it
def main(arguments):
    stage, script = arguments[:2]
    sys.argv = [script] + arguments[2:]
    sys.path.insert(0, os.path.dirname(os.path.abspath(script)))
    if stage == "import":
        sys.modules["klayout.db"] = None
    elif stage == "extraction":
        db.LayoutToNetlist = BrokenExtraction
    elif stage == "verdict":
        plain = builtins.print

        def broken(*values, **options):
            if values and str(values[0]).endswith(("pass", "fail")):
                raise OSError("planted in the verdict")
            plain(*values, **options)

        builtins.print = broken
    else:
        raise SystemExit(f"planted_crash.py: unknown stage {stage}")
    runpy.run_path(script, run_name="__main__")


if __name__ == "__main__":
    main(sys.argv[1:])
