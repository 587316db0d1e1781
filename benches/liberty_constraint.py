"""A constraint of a Liberty file read at any related and constrained pin transitions, as a timer reads it
(bilinear interpolation in its table), and how far a simulated constraint may lie over it."""

import functools
import sys
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

from kit_compare import CompareError, constraint_table, constraint_value  # noqa: E402
from liberty_file import LibertyError, cell_of  # noqa: E402

TOLERANCE = 0.05          # the Liberty may lie under the simulated constraint by this share of it
TOLERANCE_PS = 2.0        # or by this much, whichever is larger


class BenchError(Exception):
    pass


def cover(simulated_ps, liberty_ps):
    """The Liberty's constraint plus what it may lie under the simulated one, less the simulated one, in ps:
    under 0 where the Liberty is further under."""
    return liberty_ps + max(TOLERANCE * abs(simulated_ps), TOLERANCE_PS) - simulated_ps


@functools.lru_cache(maxsize=8)
def parsed(path, stamp):
    """The parsed Liberty at path, once for each modification time stamp."""
    return parse_liberty(Path(path).read_text())


def constraint_at(path, cell, pin, related, kind, edge, related_slew, constrained_slew):
    """The EDGE_constraint table (rise or fall: the edge of PIN) of PIN's timing group of timing_type KIND
    against RELATED in the Liberty at PATH, at the transitions given (ns), in ps."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"there is no Liberty {path}")
    try:
        library = parsed(str(path.resolve()), path.stat().st_mtime_ns)
        table = constraint_table(cell_of(library, cell), cell, pin, related, kind, edge)
        return constraint_value(library, table, related_slew, constrained_slew) * 1e3
    except (CompareError, LibertyError) as problem:
        raise BenchError(f"{path}: {problem}") from None
    except Exception as problem:
        raise BenchError(f"{path}: the Liberty cannot be read: {problem}") from None
