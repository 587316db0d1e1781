#!/usr/bin/env python3
"""Write a Liberty library that holds only the named cells of another, for a configuration whose
cells are a part of the library.

    subset.py lib/orvet_hv_typ_3p30V_25C.lib build/lib_core/orvet_hv_typ_3p30V_25C.lib HVINV_X1 ...

The header, templates and every kept cell are written as the parser reads them; a named cell that
the library lacks, or twice, is an error.
"""

import argparse
import sys
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty

from liberty_file import LibertyError, cell_of, text_of


def subset(text, names):
    """The Liberty text with every cell group not in names left out."""
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as problem:
        raise LibertyError(f"a Liberty the parser cannot read: {str(problem).splitlines()[0]}") from None
    for name in names:
        cell_of(library, name)
    library.groups = [group for group in library.groups
                      if group.group_name != "cell" or text_of(group.args[0]) in names]
    return str(library) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = subset(args.source.read_text(), args.cells)
    except (OSError, LibertyError) as problem:
        print(f"subset: {args.source}: {problem}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
